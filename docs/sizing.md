# Sizing of the driver slice: hand calculation

Every size in cells/*.spice and cells/sizes.tcl comes from this page.
The sizes are hand-written for now; `henbit size driver` will compute them later.
Probe figures below come from the kit's models at tt, 27 C, 3.3 V, with the probe decks named.

## 1. Conditions

| quantity | value | from |
|---|---|---|
| f0 | 1.75 GHz (w0 = 1.0996e10 rad/s) | the specification's corners |
| quiescent current | 8 mA, 4 mA per side | the specification's itarget |
| load | 100 ohm differential, 50 ohm per side | the specification's rload |
| tank quality factor | 10 | the specification's q_tank |
| supply | 3.3 V, 3.135 V at ss_hot, 3.465 V at ff_cold | the specification's corners |

## 2. Gain pair M1/M2

- Devices: sg13_hv_nmos, L = 0.45 um (the kit's least), W = 400 um as 40 fingers of 10 um.
- At 4 mA and VDS = 0.88 V: VGS = 0.882 V, gm = 29.1 mS, gm/ID = 7.3 /V (dc sweep of one device at tt).
- In the slice M1 sits at VDS = 0.84 V (`benches/probe_drain.sp`, op at tt), where VGS = 0.883 V (`benches/cgd.sp`).
- Why 400 um: the gain grows with gm, and the gate's own input conductance grows faster than gm with W.
  Schematic sp bench at tt, all other sizes as drawn, tanks tuned anew for each: W = 300 um gave 15.31 dB,
  400 um 15.55 dB, 600 um 15.04 dB (at 600 um the input resistance per side fell to 212 ohm).
- The gate has about 1.1 mS of input conductance per side at f0 with the drain at AC ground
  (PSP at W = 400 um); it does not depend on the finger count. It sets most of the input loss.

## 3. Neutralisation C_N

- C_N = Cgd of M1, the whole gate-drain capacitance with overlap (architecture section 1.3;
  "Efficiency Enhancement Techniques for CMOS RF Power Amplifiers", section 5.4, equation 5.4).
- Cgd from an .ac probe (`benches/cgd.sp`): Im(I_g) / (2*pi*f0*V_d) = 101.1 fF at VGS = 0.883 V, VDS = 0.84 V.
  PSP's own [cgd] at the same point is -6.9 fF (design review DR-1): it is not used.
- cap_cmim at 1.5 fF/um2: side = sqrt(101.1 / 1.5) = 8.21 um; drawn 8.2 um x 8.2 um = 100.9 fF.

## 4. Cascodes M3/M4

- sg13_hv_nmos at L = 0.6 um, where the kit rates VGS at 3.3 V (design review DR-3).
- W = 300 um as 40 fingers of 7.5 um: the same finger count as M1, so that each M1 finger has its cascode above it.
- A smaller cascode puts less capacitance on the drain: schematic gain at tt was 14.98 dB with 400 um and 15.55 dB with 300 um.
- Source of M3 at DC: vcas - VGS3 = 2.00 V - 1.16 V = 0.84 V, so M1 sits at VDS = 0.84 V (`benches/probe_drain.sp`, op at tt).

## 5. Cascode gate bias

- Divider on rppd (260 ohm/sq at tt): Rtop 50 sq (13.0 kohm), Rbot 77 sq (20.0 kohm), w = 1 um.
  vcas = 3.3 V * 77 / 127 = 2.00 V; current 100 uA.
- Feed resistor per side, Rc: 38 sq (9.9 kohm), so that the two cascode gates are separate at RF.
- Bypass per side, Cb: cap_cmim 40 um x 40 um = 2.4 pF. The pole Rc*Cb is at 6.7 MHz, below the band.
- Share of the drain swing on the cascode gate: about Cgd3 / (Cgd3 + Cb) = 0.040 (`benches/probe_gate.sp` at tt).
  This is a weak partial bypass. A smaller Cb moves more of the swing onto M3's gate (DR-3) but costs gain:
  Cb = 12 um x 12 um gave a share of 0.28 and 11.53 dB at tt, 4.0 dB less.
  The share that device_stress needs comes from the pwr bench, which is not built yet.

## 6. Output tap divider C1/C2 and the tank

- C1, series from each drain to rfp/rfn: 16 um x 16 um = 384 fF (X1 = 236.8 ohm at f0).
- C2, from rfp/rfn to vss: 28 um x 28 um = 1176 fF (X2 = 77.3 ohm).
- 50 ohm || C2 = 35.3 - j22.8 ohm; with C1 in series, 35.3 - j259.6 ohm.
  As a parallel pair at the drain: R' = (35.3^2 + 259.6^2) / 35.3 = 1.95 kohm per side, C' = 344 fF.
- Rt, rppd 9.5 sq (2.54 kohm with its ends) from each tap to vss: a DC path for rfp/rfn, and loss
  where the tank shorts the drain, which keeps mu above 1 at the band's ends. It takes 2% of the output power.
- Drain node per side: C' + M3's drain = 475 fF (`benches/probe_drain.sp` at tt: 474.9 fF).
  Tank: l_out = 1 / (w0^2 * 475 fF) = 17.4 nH; its loss R_p = q_tank * w0 * l_out = 1.91 kohm.
- R_d per side = R' || R_p || the stack's output = 1.55 kohm (`benches/probe_drain.sp`, tank out) || 1.91 kohm = 856 ohm.
- Share of the drain power that reaches the load: eta = R_d / R' = 0.44.

## 7. Bias resistor Rb and the input tank

- Rb: rppd, 40 sq (10.4 kohm) from the bias line to each gate. It adds 0.1 mS per side to the
  gate's 1.1 mS, and leaves the gate's bias at the replica's.
- Gate node per side at f0 with the output tank: 703 fF and 394 ohm (`benches/probe_gate.sp` at tt).
- Input tank (the bench's, standing for the predriver's): l_in = 1 / (w0^2 * 703 fF) = 11.8 nH;
  R_p = q_tank * w0 * l_in = 1.30 kohm.
- Input resistance per side: 394 ohm || 1.30 kohm = 302 ohm; a 50 ohm source leaves k = 302 / 352 = 0.86
  of its open-circuit voltage on the gate.

## 8. Gain, by hand

Per side, with the source's open-circuit amplitude Vs and 50 ohm: P_av = Vs^2 / 400 ohm;
the drain current is gm * k * Vs; the load gets eta * (gm * k * Vs)^2 * R_d / 2.

G = 200 ohm * eta * gm^2 * R_d * k^2 = 200 * 0.44 * (29.1 mS)^2 * 856 ohm * 0.86^2 = 47, or 16.7 dB.

The schematic sp bench gives 15.6 dB at tt (section 10): the hand figure leaves out the current that the
drain-to-cascode node takes, which is about 1 dB.

## 9. Replica

- One finger of M1: W = 10 um, L = 0.45 um, diode-connected; N = 40.
- The bench feeds ibias with itarget / (2 * 40) = 100 uA, so each side carries 4 mA.
- The replica sits at VDS = VGS = 0.88 V and M1 at VDS = 0.84 V: the sp bench's op gives 7.94 mA at tt, 0.8% low.

## 10. Figures

Schematic, `benches/sp.sp` at each corner (ideal tanks from `benches/tanks.spice`), run on 2026-12-19:

| corner | gain_db | k_min | mu_min | kcm_min | mucm_min | quiescent mA |
|---|---|---|---|---|---|---|
| tt | 15.55 | 8.37 | 1.013 | 1.94 | 1.013 | 7.94 |
| ss_hot | 12.81 | 9.85 | 1.011 | 2.52 | 1.011 | 7.68 |
| ff_cold | 16.80 | 6.93 | 1.015 | 1.69 | 1.016 | 8.29 |

Extracted slice: see section 11.
