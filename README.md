# henbit-bias

henbit-bias is a sizing tool in Tcl 8.6 and the circuits that it sizes.
The circuit is a bias-adaptive RF driver slice on IHP SG13G2 with 3.3 V devices.
It is for RF transmitter designers.

## The slice

One top cell, `driver_slice`:

| part | content |
|---|---|
| driver | differential cascode class-A driver; cross-coupled neutralisation capacitors from each gate to the opposite drain |
| bias | the pair's gate bias comes from a diode replica through bias resistors, not from a series tail source |
| reference (later) | beta-multiplier reference on rppd with a 4-bit start-up trim |
| current DAC (later) | 5-bit binary current DAC into the replica; its code steps the quiescent current down with output power |

The specification asks for 8 mA of quiescent current at full code, after the trim.
Stepping the bias down with output power is bias adaptation ("Efficiency Enhancement Techniques for CMOS RF Power Amplifiers", section 3.2.3).
The specification's limits are in the locked specification of the driver slice; "henbit-bias: architecture" says how the project meets them.

## Commands

| command as typed | does |
|---|---|
| `make` | set-up (the venv), checks the hand-written netlists, builds the layout from source, then `signoff run signoff/driver.toml` |
| `make test` | the same set-up and build, runs pytest, runs `signoff run signoff/driver.toml` whole, then prints signoff/pending |

`make test` fails when pytest fails or when signoff exits non-zero.
It prints signoff/pending whenever signoff ran.
CI runs `bash .ci/run`: it checks the tools, runs `make venv`, then `make test`, and prints the wall time and `nproc`.

The last line of signoff is the verdict:
- `SIGNOFF PASS`: signed off. Only this is signed off.
- `SIGNOFF OPEN`: every failure stands on signoff/pending. Exit status 0, not signed off.
- `SIGNOFF FAIL` (exit status 1) or `SIGNOFF ERROR` (exit status 2).

## Tools it needs

| tool | for |
|---|---|
| ngspice | the benches |
| Magic | the layout scripts; extraction under signoff |
| netgen | LVS under signoff |
| KLayout | DRC under signoff |
| tclsh 8.6 with tcllib (cmdline, csv, json) | the sizing tool |
| `signoff` | judges the build; its last line decides |
| Python 3.11 | the venv below |

PDK_ROOT must name the folder that holds the ihp-sg13g2 kit; .ci/run takes /opt/pdk where PDK_ROOT is not set.

## Python packages

`make venv` makes venv/ and installs requirements.txt into it, once.
Each package of the plan is served on PyPI (checked with `pip download --no-deps`), so none stands in for another.

| package | version | for |
|---|---|---|
| pytest | 9.2.0 | the tests |
| numpy | 2.4.6 | the post scripts (mu in the sp post script) |
| scikit-rf | 2.3.0 | reads the touchstone files; Rollett K (`Network.stability`) |
| matplotlib | 3.11.2 | plots (planned: the long-form benches) |

scikit-rf 2.3 has no mu.
benches/post/sp.py computes the Edwards-Sinsky mu with numpy: mu = (1 - |S11|^2) / (|S22 - Delta*conj(S11)| + |S12*S21|).

## The S-parameter post script

signoff runs `venv/bin/python benches/post/sp.py` from the project's root after the sp bench, with SIGNOFF_DIR and SIGNOFF_F0 set.
By hand: `venv/bin/python benches/post/sp.py --dir DIR --f0 1.75e9`.
It reads sp_gain.s2p, sp_dm.s2p, sp_dm_f0.s2p, sp_cm.s2p and sp_cm_f0.s2p in that folder, and prints:

| figure | value |
|---|---|
| `gain_db` | 20*log10\|S21\| at f0, from sp_gain.s2p; the point must lie within 1 Hz of f0 |
| `k_min`, `mu_min` | least Rollett K and least mu of the differential two-port, 0.1 to 10 GHz inclusive |
| `kcm_min`, `mucm_min` | the same of the common-mode two-port |

A missing, empty or garbled file, a NaN, a sweep that does not span 0.1 to 10 GHz, or no point at f0: exit status 1, one line on stderr that names the file, and no figure at all.
The frequency of each least value goes to stderr, on a line that is no figure.

## Where things are

| path | what |
|---|---|
| cells/*.spice | hand-written SPICE subcircuits: drv_core, drv_io, replica, and the top driver_slice |
| cells/sizes.tcl | the sizes, read by the layout scripts; tests/test_sizes.py holds it equal to the netlists |
| layout/*.tcl | Magic Tcl, one script per cell and the top; `make layout` writes build/gds/driver_slice.gds |
| benches/sp.sp | the S-parameter bench; benches/post/sp.py its post script |
| benches/tanks.spice | the benches' tank inductors |
| benches/cgd.sp, probe_*.sp | the sizing's probes; `make probes CORNER=tt` runs them and judges nothing |
| signoff/driver.toml | the sign-off configuration; it includes the specification's locked limits |
| signoff/pending | what is not met or not built yet; CI prints it |
| docs/sizing.md | the hand calculation behind every size, and the figures with the runs that made them |
| docs/review.md | the review table: each design-review finding and the test or run that covers it |

## State

What exists now:
- The RF core of the slice: the cascode pair with C_N, the bias resistors, the output tap divider,
  the cascode gate bias, common-mode damping at the gates, and the replica, fed from the port ibias.
- Its layout, which signoff's drc, lvs and pex pass.
- The S-parameter bench; signoff measures gain_db, k_min, mu_min, kcm_min and mucm_min on the
  extracted slice at the three corners. docs/sizing.md gives the figures.
- The schematic netlists and the tank file are hand-written. `make netlists` only checks that they are there.

Not built yet:
- The `henbit` command and its sub-commands ("henbit-bias: architecture", section 2).
- The pwr, trim, dac, startup and psr benches, the reference, the DAC, the views and the release.
- K and mu are measured at the one bias point that the ibias port gives, not yet at each DAC code.

The locked list of open items names every part that is not built or not met yet.
signoff/pending is the project's narrowed copy of it.
