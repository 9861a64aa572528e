Bias reference probe: mismatch samples of the output current and the trimmed tail current at tt
* For the bias reference's design record. The kit's mismatch sections give every device its own
* sample, and mc_source draws a new set for each sample from one fixed seed.
* Run from the project's root like the probes of make probes. The deck names its own model sections.
.param vdd=3.3 itarget=8e-3 f0=1.75e9 q_tank=10 rload=100 samples=40 seed=7
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include cells/drv_core.spice
.include cells/drv_io.spice
.include cells/replica.spice
.include cells/bias_ref.spice
.include benches/tanks.spice
.param rin_tank='2*3.14159265358979*f0*l_in/q_tank'
.param rout_tank='2*3.14159265358979*f0*l_out/q_tank'

Vdd vdd 0 {vdd}
* The reference's own supply current and its output, each through a 0 V source, then the slice's
* subcells, connected as cells/driver_slice.spice connects them. mc_source gives the devices their
* samples in the order of the instances, so the reference stays first: seed 7 then draws the
* samples of the design record.
Vref vdd vddref 0
Vout iref ibias 0
Xref vddref 0 trim0 trim1 trim2 trim3 iref bias_ref
Xcore outp outn inp inn x1 x2 c1 c2 0 drv_core
Xio outp outn rfp rfn rfinp rfinn inp inn inc vb c1 c2 vcas vdd 0 drv_io
Xrep ibias vb vcas vdd 0 replica

* Tanks as in benches/sp.sp, ports as their resistances
Lop outp op_r {l_out}
Rop op_r vdd {rout_tank}
Lon outn on_r {l_out}
Ron on_r vdd {rout_tank}
Lgp inp gp_r {l_in}
Rgp gp_r inc {rin_tank}
Lgn inn gn_r {l_in}
Rgn gn_r inc {rin_tank}
Rsp rfinp 0 {rload/2}
Rsn rfinn 0 {rload/2}
Rlp rfp 0 {rload/2}
Rln rfn 0 {rload/2}

* Trim bits decoded from one swept source: bit k is high where floor(code / 2^k) is odd. The half
* keeps floor() off its step at the integer codes.
Vcode code 0 0
Bt0 trim0 0 V = v(vdd) * (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bt1 trim1 0 V = v(vdd) * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bt2 trim2 0 V = v(vdd) * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bt3 trim3 0 V = v(vdd) * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))

.csparam itargetv={itarget}
.csparam samplesv={samples}
.csparam seedv={seed}
.option rshunt=1e12

.control
set num_threads=1
* Vectors made before the first analysis outlive every analysis's plot and each reload.
let n = samplesv
let iout_c8 = vector(n) * 0
let itail_c8 = vector(n) * 0
let itail_trimmed = vector(n) * 0
let code_trimmed = vector(n) * 0
let points = 0
let failed = 0
let sample = 0
let best = 0
let k = 0
setseed $&seedv
while sample lt n
  mc_source
  let points = 0
  destroy all
  dc Vcode 0 15 1
  let itail_ma = -1000 * (i(Lop) + i(Lon))
  let iref_ua = 1e6 * i(Vout)
  let points = length(itail_ma)
  if points lt 16
    echo "Error: sample $&sample gave $&points of 16 codes"
    let failed = failed + 1
  else
    let best = 0
    let k = 1
    while k lt 16
      if abs(itail_ma[k] - 1000 * itargetv) lt abs(itail_ma[best] - 1000 * itargetv)
        let best = k
      end
      let k = k + 1
    end
    let iout_c8[sample] = iref_ua[8]
    let itail_c8[sample] = itail_ma[8]
    let itail_trimmed[sample] = itail_ma[best]
    let code_trimmed[sample] = best
  end
  let sample = sample + 1
end

if failed gt 0
  echo "Error: $&failed of $&n samples failed, so no spread is printed"
else
  * Each sample, then the spread
  let sample = 0
  while sample lt n
    let a = iout_c8[sample]
    let b = itail_c8[sample]
    let c = code_trimmed[sample]
    let d = itail_trimmed[sample]
    echo "sample_{$&sample}_iout_c8_ua = $&a"
    echo "sample_{$&sample}_itail_c8_ma = $&b"
    echo "sample_{$&sample}_code = $&c"
    echo "sample_{$&sample}_itail_trimmed_ma = $&d"
    let sample = sample + 1
  end
  let mean = mean(iout_c8)
  let sigma = 100 * sqrt(mean((iout_c8 - mean)^2)) / mean
  echo "iout_c8_mean_ua = $&mean"
  echo "iout_c8_sigma_pct = $&sigma"
  let low = vecmin(iout_c8)
  let high = vecmax(iout_c8)
  echo "iout_c8_min_ua = $&low"
  echo "iout_c8_max_ua = $&high"
  let mean = mean(itail_c8)
  let sigma = 100 * sqrt(mean((itail_c8 - mean)^2)) / mean
  echo "itail_c8_mean_ma = $&mean"
  echo "itail_c8_sigma_pct = $&sigma"
  let low = vecmin(itail_trimmed)
  let high = vecmax(itail_trimmed)
  echo "itail_trimmed_min_ma = $&low"
  echo "itail_trimmed_max_ma = $&high"
  let low = vecmin(code_trimmed)
  let high = vecmax(code_trimmed)
  echo "code_trimmed_min = $&low"
  echo "code_trimmed_max = $&high"
end
.endc
.end
