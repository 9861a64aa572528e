# Sizing of the driver slice: hand calculation

Every size in cells/*.spice and cells/sizes.tcl comes from this page.
The sizes are hand-written for now; `henbit size driver` will compute them later.
Probe figures come from `make probes` (benches/cgd.sp, benches/probe_drain.sp, benches/probe_gate.sp,
benches/probe_swing.sp) on the schematic at tt, 27 C, 3.3 V, run on 2026-12-19, unless a line says otherwise.
The probes and the sp bench scale the replica's feed once so that the quiescent current is 8 mA,
as the start-up trim will.

## 1. Conditions

| quantity | value | from |
|---|---|---|
| f0 | 1.75 GHz (w0 = 1.0996e10 rad/s) | the specification's corners |
| quiescent current | 8 mA, 4 mA per side | the specification's itarget |
| load | 100 ohm differential, 50 ohm per side | the specification's rload |
| tank quality factor | 10 | the specification's q_tank |
| supply | 3.3 V; 3.135 V at ss_hot; 3.465 V at ff_cold | the specification's corners |

## 2. Gain pair M1/M2

- sg13_hv_nmos, L = 0.45 um (the kit's least), W = 400 um as 40 fingers of 10 um.
- In the slice M1 sits at VDS = 1.17 V (`benches/probe_drain.sp`, vx_v).
- At 4 mA and VDS = 1.17 V: VGS = 0.875 V (`benches/cgd.sp`, vgs_q); gm = 29.2 mS, gm/ID = 7.3 /V
  (dc sweep of one device, d gm = d ID / d VGS at 4 mA).
- The gate has about 1.1 mS of input conductance per side at f0 with the drain at AC ground. It does
  not change with the finger count (15 to 120 fingers at W = 300 um: 1.25 to 1.13 mS), so it is the
  model's channel, not the gate's poly. It sets most of the input loss, and it grows faster than gm with W.
- Why 400 um: schematic sp bench at tt, with all other sizes as first drawn (C1 16 um, C2 28 um,
  vcas 2.0 V) and the tanks tuned anew for each: W = 300 um gave 15.31 dB, 400 um 15.55 dB,
  600 um 15.04 dB (at 600 um the input resistance per side fell to 212 ohm).

## 3. Neutralisation C_N

- C_N = Cgd of M1, the whole gate-drain capacitance with overlap (architecture section 1.3;
  "Efficiency Enhancement Techniques for CMOS RF Power Amplifiers", section 5.4, equation 5.4).
- Cgd from an .ac probe (`benches/cgd.sp`): Im(I_g) / (2*pi*f0*V_d) = 97.0 fF at VGS = 0.875 V, VDS = 1.17 V.
  PSP's own [cgd] at the same point is -7.8 fF (design review DR-1): it is not used.
- cap_cmim at 1.5 fF/um2: side = sqrt(97.0 / 1.5) = 8.04 um; drawn 8.0 um x 8.0 um = 96.0 fF.

## 4. Cascodes M3/M4

- sg13_hv_nmos at L = 0.6 um, where the kit rates VGS at 3.3 V (design review DR-3).
- W = 300 um as 40 fingers of 7.5 um: the same finger count as M1, so that each M1 finger has its cascode beside it.
- A smaller cascode puts less capacitance on the drain: with the first sizes, gain at tt was 14.98 dB
  with 400 um and 15.55 dB with 300 um.
- Source of M3 at DC: vcas - VGS3 = 2.39 V - 1.22 V = 1.17 V.

## 5. Cascode gate bias

- Divider on rppd (260 ohm/sq at tt), w = 1 um: Rtop 35 sq (9.1 kohm), Rbot 93 sq (24.2 kohm).
  vcas = 3.3 V * 93 / 128 = 2.40 V (probe: 2.394 V, the ends' resistance included); current 99 uA.
- vcas = 2.4 V puts M1 at 1.17 V, well in saturation; the first sizes had 2.0 V and M1 at 0.84 V.
- Feed resistor per side, Rc: 38 sq (9.9 kohm), so that the two cascode gates are apart at RF.
- Bypass per side, Cb: cap_cmim 40 um x 40 um = 2.4 pF. The pole of Rc and Cb is at 6.7 MHz, below the band.
- Share of the drain swing on the cascode gate: about Cgd3 / (Cgd3 + Cb) = 0.046 (`benches/probe_gate.sp`,
  cascode_gate_share). This is a weak partial bypass.
  A smaller Cb puts more of the swing on M3's gate (DR-3) but costs gain: with the first sizes,
  Cb = 12 um x 12 um gave a share of 0.28 and 11.53 dB at tt, 4.0 dB less than Cb = 40 um.
  The share that device_stress needs comes from the pwr bench (section 11).

## 6. Output tap divider C1/C2, Rt and the output tank

- C1, series from each drain to rfp/rfn: 18 um x 18 um = 486 fF (X1 = 187.1 ohm at f0).
- C2, from rfp/rfn to vss: 24 um x 24 um = 864 fF (X2 = 105.3 ohm).
- 50 ohm || C2 = 40.8 - j19.4 ohm; with C1 in series, 40.8 - j206.5 ohm.
  As a parallel pair at the drain: R' = (40.8^2 + 206.5^2) / 40.8 = 1.09 kohm per side (2.17 kohm
  differential), C' = 424 fF.
- Rt, rppd 9.5 sq (2.54 kohm with its ends) from each tap to vss: a DC path for rfp/rfn, and loss
  where the tank shorts the drain, which keeps mu above 1 at the band's ends. It takes 2% of the output power.
- Drain node per side: C' + M3's drain = 559 fF (`benches/probe_drain.sp`, drain_c_ff).
  Tank: l_out = 1 / (w0^2 * 559 fF) = 14.8 nH; its loss R_p = q_tank * w0 * l_out = 1.63 kohm.
- R_d per side = (R' with the stack's own loss: 957 ohm, drain_r_ohm) || 1.63 kohm = 602 ohm.
- Share of the drain power that reaches the load: eta = R_d / R' = 0.55.
- A higher lift gives more gain and more swing for each milliwatt: the first sizes (C1 16 um,
  C2 28 um) lifted the load to 1.95 kohm per side, which the large-signal probe of section 11 showed
  swinging the drain to 7.9 V.

## 7. Bias resistor Rb, common-mode damping and the input tank

- Rb: rppd, 40 sq (10.4 kohm) from the bias line to each gate. It adds 0.1 mS per side to the gate's
  own conductance and keeps the gates at the replica's voltage.
- Common-mode damping: Ccm, cap_cmim 21.6 um x 21.6 um = 700 fF, from each gate to a node mcm;
  Rcm, rppd w = 10 um, l = 2.2 um (57 ohm body and 2 x 3.5 ohm ends, 64 ohm) from mcm to vss.
  - Why: in common mode C_N adds to Cgd instead of cancelling it, so twice Cgd feeds the
    M1-drain swing back to the gates. The extracted slice before this network gave kcm_min 0.70
    and mucm_min 0.69 at tt, -40 C (signoff run of 2026-12-19, 20:45); the schematic gave 1.8 to 2.6.
  - Differential signals leave mcm at AC ground: each gate sees 700 fF more, and no loss.
  - Common mode: both gates push current into Rcm, 2 x 64 ohm per side in series with 700 fF
    (X = 130 ohm at f0): G = 128 / (128^2 + 130^2) = 3.8 mS per side at f0.
  - 2 x Rcm = 1 / (w0 * Ccm) gives the most conductance for a given Ccm.
  - Cost: 0.3 dB of gain at tt and at ss_hot on the schematic (15.18 to 14.89 dB, 12.74 to 12.44 dB),
    because the input tank shrinks to 5.9 nH and its own loss grows.
- Gate node per side at f0 with the output tank: 1401 fF and 412 ohm (`benches/probe_gate.sp`).
- Input tank (the bench's, standing for the predriver's): l_in = 1 / (w0^2 * 1401 fF) = 5.9 nH;
  R_p = q_tank * w0 * l_in = 650 ohm.
- Input resistance per side: 412 ohm || 650 ohm = 252 ohm; a 50 ohm source leaves
  k = 252 / 302 = 0.83 of its open-circuit voltage on the gate.

## 8. Gain, by hand

Per side, with the source's open-circuit amplitude Vs and 50 ohm: P_av = Vs^2 / 400 ohm;
the drain current is gm * k * Vs; the load gets eta * (gm * k * Vs)^2 * R_d / 2.

G = 200 ohm * eta * gm^2 * R_d * k^2 = 200 * 0.55 * (29.2 mS)^2 * 602 ohm * 0.83^2 = 39, or 15.9 dB.

The schematic sp bench gives 14.9 dB at tt (section 10). The hand figure leaves out the current
that the node between M1 and M3 takes, about 1 dB.

## 9. Replica

- One finger of M1: W = 10 um, L = 0.45 um, diode-connected; N = 40.
- ibias = itarget / (2 * 40) = 100 uA gives 8.41 mA at tt: the replica sits at VDS = 0.88 V and M1 at 1.17 V.
  The benches scale ibias once to reach 8 mA (8.03 mA after one step at tt), as the start-up trim will.
  The reference and DAC (architecture section 1.4) must cover this 5% offset in their trim range.

## 10. Figures on the schematic

`signoff sim signoff/driver.toml sp --schematic --corner CORNER`, run on 2026-12-19 at 20:58, at each
corner's own temperature (K and mu rows also run at -40, 27 and 125 C; their least values are in section 12):

| corner | gain_db | k_min | mu_min | kcm_min | mucm_min | iq_ma |
|---|---|---|---|---|---|---|
| tt | 14.89 | 8.81 | 1.023 | 3.78 | 1.023 | 8.03 |
| ss_hot | 12.44 | 10.08 | 1.019 | 5.01 | 1.020 | 8.00 |
| ff_cold | 16.15 | 7.57 | 1.027 | 3.13 | 1.028 | 8.07 |

## 11. Large-signal outlook (no row judged yet)

`make probes CORNER=... VS=...` runs benches/probe_swing.sp: one transient at one drive, 24 cycles
to settle and 8 measured. It is not the pwr bench: it finds no 1 dB point and judges nothing.

| corner | VS (V) | pout_dbm | vds3_max (V) | drain min to max (V) |
|---|---|---|---|---|
| tt | 0.2 | 7.24 | 4.21 | 0.95 to 5.70 |
| ff_cold | 0.2 | 8.09 | 4.72 | 0.86 to 6.42 |
| ss_hot | 0.05 | -6.32 | | |
| ss_hot | 0.1 | -0.36 | | |
| ss_hot | 0.3 | 7.74 | 4.13 | 0.77 to 5.48 |
| ss_hot | 0.5 | 9.50 | 4.61 | 0.40 to 6.07 |

What it shows:
- At ss_hot the output is 1.4 dB below the small-signal line at VS = 0.3 V (+7.7 dBm): OP1dB there
  is about +7 dBm, short of the specification's +8 dBm.
- M3's drain-source voltage is above the specification's 3.6 V at +7.2 to +8.1 dBm at every corner: the weak
  bypass of section 5 leaves the stack sharing little of the swing.
- A smaller Cb shares the swing but costs up to 4 dB of gain (section 5), and the gain at ss_hot
  has 0.7 dB to spare. The rows gain, op1db and device_stress pull apart here; the pwr bench and
  the sizing tool take this up. Rows op1db and device_stress stay on signoff/pending.

## 12. Figures on the extracted slice

Filled from the signoff run of section 12's run name.
