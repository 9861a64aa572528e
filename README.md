# henbit-bias

henbit-bias is a sizing tool in Tcl 8.6 and the circuits that it sizes.
The circuit is a bias-adaptive RF driver slice on IHP SG13G2 with 3.3 V devices.
It is for RF transmitter designers.

## The slice

One top cell, `driver_slice`:

| part | content |
|---|---|
| driver | differential cascode class-A driver; cross-coupled neutralisation capacitors from each gate to the opposite drain; the cascode gates at 0.93 VDD, partly bypassed, so that the stack splits the drain swing |
| input | a series capacitor from each source pin to its gate, the series arm of a tapped-capacitor match; the gate tank of the bench resonates the gate |
| output | a series capacitor from each drain lifts the 100 ohm load to about 600 ohm per side |
| bias | the pair's gate bias comes from a cascoded replica through a follower and bias resistors, not from a series tail source; common-mode damping at the gate tank's centre tap |
| reference | a beta-multiplier reference on rppd with a complementary-TC term, a linear 4-bit start-up trim, a DC-coupled start-up, and an output mirror that feeds the replica 100 uA at the middle trim code |
| current DAC (later) | 5-bit binary current DAC into the replica; its code steps the quiescent current down with output power |

The specification asks for 8 mA of quiescent current at full code, after the trim.
Stepping the bias down with output power is bias adaptation ("Efficiency Enhancement Techniques for CMOS RF Power Amplifiers", section 3.2.3).
The specification's limits are in the locked specification of the driver slice; "henbit-bias: architecture" says how the project meets them.

### Pins

Every pin is labelled on metal in the top cell.

| pin | what |
|---|---|
| `vdd`, `vss` | supply, 3.3 V within 5%, and ground; vss is a star on the axis |
| `rfinp`, `rfinn` | the source: 50 ohm a side, each pin 10.4 kohm to vss, so it may be driven with or without a DC block |
| `inp`, `inn` | the gates of M1 and M2, where the gate tank lands; Cin is measured here |
| `inc` | the gate tank's centre tap: it carries the gates' DC and common-mode current, no signal |
| `outp`, `outn` | the cascode drains, where the output tank lands from vdd |
| `rfp`, `rfn` | the output taps into the 100 ohm differential load |
| `trim0` to `trim3` | the start-up trim code, logic levels at vss or vdd, `trim3` the most significant; each code adds about 2.2 to 3.5% to the quiescent current |

The tanks are the bench's, ideal inductors with series loss at Q = 10 (benches/tanks.spice): from each drain to vdd, and from each gate to inc.

## Commands

| command as typed | does |
|---|---|
| `make` | set-up (the venv), sizes the slice (`make netlists`), builds the layout from source, then `signoff run signoff/driver.toml` |
| `make test` | the same set-up and build, then `signoff run signoff/driver.toml` whole with pytest, then prints signoff/pending |
| `make netlists` | the device tables that the sizing reads, then `henbit size driver -spec spec/driver.tcl -o build/driver` and `henbit size bias -spec spec/bias.tcl -o build/bias` |
| `make cells` | copies build/driver and build/bias over the committed cells/ and benches/tanks.spice, after a change of the sizing |

`make test` fails when pytest fails or when signoff exits non-zero.
signoff's bench runs take the cores first. With four cores or more, signoff gets all but two (`-j`) and pytest runs beside it on those two. With fewer, signoff gets them all and pytest runs beside it in two halves at the lowest priority (`nice -n 19`), so that it takes only what signoff leaves idle and both cores once signoff is done.
The tests marked `signoff_run` read signoff's run in build/signoff/driver/ instead of simulating it again, so they run last, and fail where that run is missing.
pytest's output comes after signoff's, and signoff/pending is printed whenever signoff ran.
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
| Python with the klayout module | layout/fix_gds.py in the layout build, and the latch-up check; `$PYTHON_EXE`, or /opt/eda/bin/python3 where it is not set |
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
| scipy | 1.17.1 | the cubic spline through the time points in the power sweep's post script |
| scikit-rf | 2.3.0 | reads the touchstone files; Rollett K (`Network.stability`) |
| matplotlib | 3.11.2 | the plots of `henbit gmid -plot` |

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

## The sizing tool

`bin/henbit` is the sizing tool, in tclsh 8.6 with tcllib's cmdline, csv and json.
`henbit gmid`, `henbit size driver`, `henbit size bias` (its reference part) and `henbit trim` are built; the other sub-commands say so in one line and exit 2.
`henbit --help` lists the commands, and `henbit gmid --help` prints the options below with their defaults.

`henbit gmid sg13_hv_nmos -L {0.45 0.6 1.0} -corners {tt ss ff}` sweeps one device of the kit in ngspice and writes one table for each length and corner, `build/gmid/DEVICE_L<L>_<corner>.csv` (for example `sg13_hv_nmos_L0.45_tt.csv`).
`make gmid` writes the tables of both devices at these lengths and corners, with `-plot`, and those of sg13_hv_nmos again at `-pre_layout 0`.
It runs as many workers as `nproc` counts; `make gmid JOBS=2` runs two.

| option | default | meaning |
|---|---|---|
| `-L` | `{0.45 0.6 1.0}` | gate lengths in um, from the kit's least (0.45 um nmos, 0.40 um pmos) to its longest (10 um) |
| `-corners` | `{tt ss ff}` | process corners, each at the specification's temperature (tt 27 C, ss 125 C, ff -40 C) |
| `-temp` | | one temperature in C for every corner instead |
| `-w`, `-nf` | 10, 1 | finger width in um (0.30 to 10 um) and fingers |
| `-vds`, `-vsb` | `{0.3 0.6 1.0 1.5 2.0 2.5 3.0}`, `{0 1 2 3 4}` | magnitudes in V; the pmos gets them negative |
| `-pre_layout` | 1 | the model's pre_layout, given to every device: 1 is the kit's schematic default, 0 is what Magic's extraction writes on each extracted device |
| `-jobs` | the cores | workers, each an ngspice process of one thread in its own folder under build/runs |
| `-o` | build/gmid | where the tables go |
| `-plot` | | also DEVICE_CORNER.png: gm/ID against ID/W and ft against gm/ID, a curve per L |
| `-help`, `--help` | | prints the options and exits |

Each table sweeps VGS from 0 to 3.3 V in 10 mV steps at every VDS and VSB; its header names the geometry, pre_layout, corner, temperature, kit and model file.

| column | unit | what |
|---|---|---|
| corner, l | name, um | where the row comes from |
| vgs, vds, vsb | V | the bias |
| id_w | A/m | drain current per width |
| gm_id, gmb_id, gds_id | 1/V | gm, the body's gmb, and gds, each over the drain current |
| ft | Hz | gm / (2 pi cgg) |
| cgg_w, cgs_w, cgd_w | F/m | the gate's current with the gate, the source or the drain driven, per width |
| cdd_w | F/m | the drain's current with the drain driven, per width |
| vth, vdsat | V | PSP's vth and vdss |

Currents, gm, gmb and gds are the drain terminal's, and the capacitances come from an .ac at 10 MHz as Im(Y) / (2 pi f), overlap and junction included.
Each VGS step has three copies of the device, driven at the gate, the drain and the source.
Driving all four terminals together moves no current, so the current out of the drain with the source driven is gm + gds + gmb, and cgg = cgs + cgd + cgb.
cgs_w is the Cgs of the input capacitance, Cin = Cgs + Cgd + C_N + A_vM (C_N - Cgd) ("henbit-bias: architecture", section 1.3).
It is not the source's current with the gate driven, which differs in saturation. At VGS 0.9 V and VDS 1.0 V at tt a finger of 10 um has 14.2 fF of Cgs, while the source's current gives 8.9 fF.
A pmos table has negative vgs, vds, vsb, vth and vdsat, and positive currents, gm, gmb and gds.
Deep below threshold the drain's leakage outweighs the channel's current, and gm_id is negative there. It shows where the body effect or the cold of the ff corner holds the channel's current lowest, mostly at VSB of 1 V or more.
That leakage is the drain junction's, which VGS does not move, and the gate-induced drain leakage, which falls as the gate turns the channel on (an op at one pmos point at tt that printed PSP's igidl and ijd showed this; that probe is not kept).
In the default tables of the CI run of commit 42ba7fa, 1 to 22% of each table's rows have negative gm_id, all of them at id_w below 1.5e-5 A/m, which is 0.15 nA for a finger of 10 um.
gmb_id is negative in the same region. In the tables of one `make gmid` run on this machine, 11 to 29% of each table's rows have negative gmb_id, all of them at id_w below 1.5e-5 A/m.
The capacitance per width depends on the finger count, so a table of one finger overstates Cgd per width for a device of many fingers by about half: 3.7 fF for one finger of 10 um against 101 fF for forty (.ac probes at VGS 0.9 V and VDS 1.0 V at tt, run on 2026-12-20).

A table at pre_layout 0 is named `DEVICE_L<L>_<corner>_pre0.csv` (its plot `DEVICE_CORNER_pre0.png`), so both kinds can sit in one folder.
At pre_layout 1 the model lengthens the overlap by 10 nm and adds a gate fringe per finger. Magic's extraction writes 0 and extracts part of that coupling from the layout, so the pre_layout 0 tables give Cgd as the extraction has it.
At VGS 0.9 V and VDS 1.0 V at tt, the tables give a finger of 10 um by 0.45 um 2.1 fF of Cgd at pre_layout 0 and 3.7 fF at 1.

A table is written under a temporary name and moved into place when whole.
A run that succeeds deletes its folder under build/runs. A run that fails keeps it, and the error names it.
Bad input gets one line on stderr and exit status 2: an unknown device or corner, a length or width outside the kit's, two lengths that would share a table's name (0.45 and 0.454 um both make L0.45), a corner given twice, a list that does not parse, no kit under PDK_ROOT, an output folder that cannot be made or written, an ngspice that fails, or fewer points than asked.

### The gm/ID lookup

lib/henbit/lookup.tcl reads the tables of one device and corner and interpolates them, as pygmid does for its own tables.
`henbit::lookup::load sg13_hv_nmos tt` returns a handle; `henbit::lookup::value $t gm_id -l 0.5 -vgs 0.9 -vds 1.5 -vsb 0` interpolates one column at a point, and `henbit::lookup::at $t id_w gm_id 10 -l 0.45 -vds 1.74 -vsb 0` gives one ratio where another takes a value (here ID/W at a gm/ID of 10).
It interpolates linearly in VGS, VDS and VSB, and in 1/L between the two table lengths around L, with id_w taken as its logarithm.
A point outside the tables is refused with one line, and so is a point that needs a row where the channel does not conduct (gm_id negative, or a current less than a thousand times that at VGS = 0).
At L = 0.5 um, between the 0.45 and 0.6 um tables, it reads gm_id within 2% of an op at that length but id_w 3.8% high, where the kit's threshold peaks between the two lengths; tests/test_lookup.py lists that as a miss.

### Sizing the slice

`henbit size driver -spec spec/driver.tcl -o build/driver` sizes the slice from its targets and writes sizes.tcl, drv_core.spice, drv_io.spice, replica.spice and tanks.spice into the -o folder, each opening with a line that names its generator.
It reads the sg13_hv_nmos tables at both pre_layout values from build/gmid (`-tables` names another folder), which `make netlists` writes first.
spec/driver.tcl sets each target once, as the specification gives it: f0, flo, fhi, rload, itarget, vdd, vdd_tolerance, q_tank, gain_min, gain_max, op1db_min, stress_max and cin_change_max.
The sizing notes, section 15, give each step and the design's own choices.

It prints its predictions at tt, ss_hot and ff_cold twice, for the extracted netlist (devices at pre_layout 0 with the drawn slice's wiring) and for the schematic (devices as drawn, at the kit's pre_layout 1, no wiring):

| column | prediction |
|---|---|
| `gain_db` | \|S21\|^2 at f0 between 100 ohm ports, both tanks at q_tank |
| `cin_ff` | Cin per side at small signal, as the pwr bench takes it |
| `itail_ma` | the drains' current at the replica's nominal feed, itarget / (2 N) into ibias |
| `op1db_dbm` | output power at the swing where M1 or M3 reaches its vdsat at the drain's trough: the edge of compression, which the slice passes by 1.4 to 2.1 dB before it compresses by 1 dB |
| `share` | the cascode gate's share of the drain's swing |
| `m1_v` to `m4_v` | each device's largest drain-source, drain-gate or gate-source voltage 3 dB past the OP1dB drive, when the drain swings to twice vdd less 0.4 V |
| `avm_gm`, `avm_knee` | the Miller gain from gate to M1's drain as -gm1/gm3, and at the OP1dB swing with the cascode at its knee, where M1's drain follows the drain |
| `pm_deg` | the neutralisation loop's phase margin ("Efficiency Enhancement Techniques for CMOS RF Power Amplifiers", equations 5.13 to 5.17) with avm_knee; none where the loop gain stays below 1 |

Bad input gets one line on stderr and exit status 2, with nothing written: a missing or garbled spec file, a key that is unknown or missing, a value out of range, f0 outside the band, missing tables, no kit under PDK_ROOT, or an output folder that cannot be written.

### Sizing the reference

`henbit size bias -spec spec/bias.tcl -o build/bias` sizes the slice's bias reference and writes bias_sizes.tcl and bias_ref.spice, each opening with a line that names its generator.
It reads the replica's ratio N (M1's fingers over the replica's) from build/driver/sizes.tcl (`-driver` names another file) and exits 2 without it.
spec/bias.tcl sets itarget, the band the trim must reach (itail_tolerance, 5%), the worst trim step (trim_step_max, 9%), the largest untrimmed spread (spread_max, 2 times), the supply and the three temperatures.
The core, the start-up and the output mirror are the design's own choices, from the reference's design record (doc/bias_ref.md).
The tool sets the trim's base count for a worst step of 3.6%, the count of rppd units in R2 for equal currents at -40 and 125 C at tt, and the sum's mirror MS for 8 mA at the middle trim code (8) at tt, 27 C.
It writes MS and the base group as the fewest equal segments no wider than 32 um (trim_segments, four now), each of the base group's with its own switch, so that the layout's substrate ties between the trim block's rows reach every part of their 40 um channels.
It then sweeps the 16 trim codes on the schematic slice with this reference at the nine corner-temperature points and prints the quiescent current and the step at every code, the code nearest itarget at each point, and the spread at code 8.
It exits 2 with the reason, after the table and with nothing written, where a step exceeds trim_step_max, where no code reaches itarget within itail_tolerance at some point, or where the spread exceeds spread_max.
Bad input gets one line and exit status 2 as for `henbit size driver`.
The DAC's part of `henbit size bias` is not built yet.

### The trim search

`henbit trim -corner ss -temp 125` runs the trim bench's search (benches/trim.sp) at one kit corner and start-up temperature on cells/driver_slice.spice (`-netlist` names another, such as an extracted one), with the corner's supply and itarget from spec/driver.tcl.
It prints one line and writes build/runs/trim_ss_125/report.json with the code, the quiescent current at that code, the untrimmed current at code 8, and the current with the code held at -40, 27 and 125 C.
An unknown corner, a temperature outside -55 to 175 C, a missing netlist, an ngspice that fails or a bench that prints too little gets one line, exit status 2 and no report.

## The power sweep

signoff runs benches/pwr.sp at each corner, then `venv/bin/python benches/post/pwr.py` from the project's root with SIGNOFF_DIR, SIGNOFF_F0 and SIGNOFF_RLOAD set.
By hand: `venv/bin/python benches/post/pwr.py --dir DIR --f0 1.75e9 --rload 100`.

The deck is one transient at f0 with the load, baluns and tanks of the sp bench.
The drive steps through 16 levels of available power, from -35 to +3 dBm, the same list at every corner.
Each level is held for 30 cycles and then 4 cycles are measured.
The deck writes pwr.raw (the port nets, the currents into each source pin and from each gate tank, the supply, and the stack's inner nets x1, x2, c1, c2) and pwr_plan.txt (levels and cycles).

The post script integrates each vector over the measured cycles of each level and prints:

| figure | value |
|---|---|
| `op1db_dbm` | output power into the 100 ohm load where the gain is 1 dB below the first level's, straight between levels |
| `cin_change_pct` | largest change of Cin per side up to the OP1dB drive; Cin = Im(I_g / V_inp) / (2 pi f0), V_inp from the gate inp to vss, I_g the current into the source pin and from the gate tank |
| `ampm_deg` | largest change of the phase of V_out relative to V_in (rfinp to rfinn) up to the OP1dB drive |
| `vds_peak_v` | largest drain-source, drain-gate or gate-source voltage of M1 to M4 (or of the transistors that `--stack FILE` lists) up to 3 dB past the OP1dB drive |
| `vdb_peak_v` | peak of the top devices' drains against vss over the same levels |
| `spur_dbc` | largest line between the harmonics of f0, up to the 5th, on the output, the taps and every drain of the stack, relative to the output's fundamental, over the same levels |
| `drain_eff_pct` | power into the load over the power from vdd, at the OP1dB drive |
| `gain_expansion_db` | largest rise of the gain above the first level's |
| `gain_small_db`, `pin_op1db_dbm`, `itail_op1db_ma` | the first level's gain, the OP1dB drive, and the drains' average current there |
| `idd_small_ma`, `idd_op1db_ma` | the current from vdd at the first level and at the OP1dB drive |

A missing, empty or garbled file, a missing vector, a NaN, a run shorter than its plan, a first level less than 20 dB below the OP1dB drive, no 1 dB point within the list, or a last level less than 3 dB past the OP1dB drive: exit status 1, one line on stderr, and no figure.
A table of every level goes to stderr.

Cin counts the current into the source pin, and with it the pin's own 10.4 kohm to vss, which the bench cannot tell from the current through Cs. On the stand-in of tests/test_pwr_deck.py, with the gate tank of benches/tanks.spice, that reads 4.8 fF low on a gate of 600 fF. The pin's path is linear and its share moves little with drive, so Cin's change stays the gate's own.

## The reference's benches

The slice trims its quiescent current once at start-up, against an off-slice reference, with the four trim pins.
A search on silicon must let the current settle after each code change before it compares it, because the bias loops take microseconds to settle, and the benches' dc sweep compares settled currents.
Every bench that needs full-scale current does the same first: benches/trim_code.spice decodes the four pins from one swept source, Vcode, one dc sweep over the 16 codes finds the code whose quiescent current lies nearest itarget (the lower of two as near), and `alter` sets it without a reset.
The op at that code prints `trim_code` and the current, and the run stops with an error line where that current moved by more than 1% from the search's (review finding S-5).
The sp and pwr benches start this way; so do these three:

| bench | prints |
|---|---|
| benches/trim.sp | `itail_ma`, the quiescent current at the code found; `itail_untrimmed_ma`, at code 8; `itail_drift_ma` three times, the code held while the die goes to -40, 27 and 125 C (review finding DR-5) |
| benches/startup.sp | `t_settle_us`, from VDD reaching 90% of a 1 us ramp until the current enters and stays within 2% of the op current at that corner and code; `t_settle_slow_us`, the same after a 10 ms ramp, from VDD settled (R2-4) |
| benches/psr.sp | `itail_sens_pct_per_v`, the change of the current at the code found from vdd - 0.1 V to vdd + 0.1 V, per volt, over the current at vdd |

The start-up bench runs both transients from every node at 0 V, so nothing but the slice's own start-up can start the reference, and simulates 100 us past the ramp.
The time of entry into the band is interpolated between the last point outside it and the first inside.
signoff counts a run that prints no value as no catch of a planted fault, so the fault startup_removed, whose nine runs print no time, stands on signoff/pending with a reason that starts 'tool:'.
tests/test_bias_benches.py::test_startup_removed_never_starts stands in: it runs the startup bench on the schematic with the fault's patch and expects both ramps' error lines.
Where the current never stays within 2% before the run ends, it prints no time for that ramp, runs the other, and fails (review finding DR-6). It also fails where the op at the code found carries less than half of itarget, since a reference stuck at zero in the op would make zero its own settled value.

## The latch-up check

signoff's drc runs the kit's KLayout deck, whose rule LU.b flags an N+ shape only where no substrate tie reaches any part of it.
A 40 um channel with a tie beside one end passes it, though its other end lies 40 um from the tie.
layout/latchup.py measures the kit's two latch-up rules part by part instead. Every part of the N+ outside an nwell must lie within 20 um of a substrate tie (LU.b), and every part of the P+ in an nwell within 20 um of an nwell tie in the same well (LU.a).
By hand: `$PYTHON_EXE layout/latchup.py build/gds/driver_slice.gds`.
It prints a line for each rule with its count of parts too far from a tie, then each such part's box in um, and exits 1 where there is one.
A file that cannot be read, a layout without Activ, or more than one top cell without `--cell NAME`: exit status 2 and one line on stderr.
It reaches out from each tie with a polygon of 64 sides inside the circle of 20 um, so every part it passes lies within 20 um, and a part on a diagonal may be flagged up to 0.025 um early.
tests/test_latchup.py runs it on the slice that `make test` builds, on small drawn cases 19.9 and 20.1 um from a tie, and on a copy of the layout with the deliberate test bug tests/cases/trim_ties_removed.patch, which leaves the trim block's ties out.

## The large-signal study

The large-signal study holds candidate stacks under study/large_signal/NAME/, each with its own tanks.
`make study CANDIDATE=NAME CORNER=ss_hot` runs one through the sp bench at -40, 27 and 125 C and the pwr bench at the corner's temperature, on its schematic, and prints every figure; build/study/NAME/CORNER.txt keeps them with the pwr post script's table of levels.
An unknown name or corner stops make with one line.
So does every candidate now, since the benches drive the trim pins, which none of them has. The first six name commit 81539cc, whose benches gave their figures, and captap names commit c1b708a, whose benches were the last to drive its ibias port.
A candidate's stack.txt lists its RF-path transistors when they are not M1 to M4, and its drive.spice moves the drive list up when its gain lies below the specification's window.

## Where things are

| path | what |
|---|---|
| bin/henbit, lib/henbit/ | the sizing tool |
| spec/driver.tcl, spec/bias.tcl | the targets of the driver and of the reference, as the specification gives them, for `henbit size driver` and `henbit size bias` |
| cells/drv_core.spice, drv_io.spice, replica.spice, sizes.tcl, bias_ref.spice, bias_sizes.tcl | the sizing tool's output, committed; signoff's rebuilt check holds them equal to a fresh run, and tests/test_sizes.py the netlists to the sizes |
| cells/driver_slice.spice | the top netlist, hand-written; it only connects the subcells |
| layout/*.tcl | Magic Tcl, one script per cell and the top, reading cells/sizes.tcl and cells/bias_sizes.tcl; `make layout` writes build/gds/driver_slice.gds |
| layout/latchup.py | the latch-up check |
| benches/sp.sp | the S-parameter bench; benches/post/sp.py its post script |
| benches/tanks.spice | the benches' tank inductors, the sizing tool's output, committed |
| benches/cgd.sp, probe_*.sp | the sizing's probes; `make probes CORNER=tt` runs them and judges nothing |
| signoff/driver.toml | the sign-off configuration; it includes the specification's locked limits |
| signoff/pending | what is not met or not built yet; CI prints it |
| benches/trim.sp, startup.sp, psr.sp, trim_code.spice | the reference's benches and the trim pins' decoder |
| doc/bias_ref.md | the reference's design record |
| benches/pwr.sp | the power sweep; benches/post/pwr.py its post script; benches/post/settle.py the time constants that the tests hold the settle count to |
| tests/faults/*.patch | planted faults that signoff applies to a copy of the project |
| doc/sizing.md | the hand calculation behind every size, and the figures with the runs that made them |
| doc/design_review.rst | the review table: each design-review finding and the test or run that covers it |
| doc/large_signal.md, study/large_signal/ | the large-signal study: its candidates, their figures and the choice |

## State

What exists now:
- The RF core of the slice, the large-signal study's raised stack with the tapped-capacitor input:
  the cascode pair with C_N, the input's series caps and DC paths, the bias resistors, the common-mode
  damping at the centre tap, the output lift, the raised cascode gate bias, and the cascoded replica
  with its follower.
- The bias reference that feeds the replica, with its 4-bit start-up trim and DC-coupled start-up.
  signoff measures the trimmed current, the start-up time, the untrimmed spread, the drift, the
  mismatch and the supply rejection at the nine corner-temperature points on the extracted slice.
- Its layout, which signoff's drc, lvs and pex pass, and the latch-up check.
- The S-parameter bench and the power sweep. signoff measures gain, K, mu and their common-mode
  twins, OP1dB, Cin change, device stress, spectral lines, AM-PM and efficiency on the extracted slice
  at the three corners, and every row of them is met; the sizing notes give the figures.
- The faults cn_tripled, which must fail the row k, startup_removed, which takes the start-up device
  out, and mirror_half_width, which must fail the row itail_trimmed.
- `henbit gmid`, the sizing tool's device tables, and the gm/ID lookup that reads them.
- `henbit size driver`, which sizes the slice from spec/driver.tcl and writes its netlists, sizes and tanks; the committed ones are its output.
- `henbit size bias` (its reference part) and `henbit trim`.

Not built yet:
- The other sub-commands of `henbit` and the DAC part of `henbit size bias` ("henbit-bias: architecture", section 2).
- The DAC and its bench, the views and the release.
- K and mu are measured at full scale (the reference's current at the trim code found), not yet at each DAC code.

The locked list of open items names every part that is not built or not met yet.
signoff/pending is the project's narrowed copy of it.
