Bias reference probe: the slice's tail current at every trim code, at -40, 27 and 125 C
* For the bias reference's design record. The tail current is the sum through both drain tank
* inductors, as benches/sp.sp takes it.
* Run from the project's root like the probes of make probes, with the corner's model lines in place
* of the tt ones and its vdd as a last .param. The deck sets each temperature itself.
.param vdd=3.3 itarget=8e-3 f0=1.75e9 q_tank=10 rload=100
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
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
* subcells, connected as cells/driver_slice.spice connects them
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
.option rshunt=1e12

.control
set num_threads=1
* Vectors made before the first analysis outlive every analysis's plot. destroy all clears the
* last plot before each analysis, so that one that fails leaves nothing behind to print.
let weights = vector(4)
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let itail_table = vector(48) * 0
let found = vector(3) * 0
let t_index = 0
let points = 0
let failed = 0
foreach t -40 27 125
  if $t lt 0
    let t_abs = -$t
    set tag = m$&t_abs
  else
    set tag = $t
  end
  option temp=$t
  let points = 0
  destroy all
  dc Vcode 0 15 1
  let itail_ma = -1000 * (i(Lop) + i(Lon))
  let iref_ua = 1e6 * i(Vout)
  let idd_ref_ua = 1e6 * i(Vref) - iref_ua
  let points = length(itail_ma)
  if points lt 16
    echo "Error: the sweep at $t C gave $&points of 16 codes"
    let failed = failed + 1
  else
    * Decode check: each bit's level against the code's binary digit
    let decode_errors = 0
    let k = 0
    while k lt 16
      let b = 0
      while b lt 4
        let digit = floor(k / weights[b]) - 2 * floor(k / (2 * weights[b]))
        if b eq 0
          let level = v(trim0)[k]
        end
        if b eq 1
          let level = v(trim1)[k]
        end
        if b eq 2
          let level = v(trim2)[k]
        end
        if b eq 3
          let level = v(trim3)[k]
        end
        if abs(level - digit * v(vdd)[k]) gt 1e-3
          let decode_errors = decode_errors + 1
        end
        let b = b + 1
      end
      let k = k + 1
    end
    echo "decode_errors_t{$tag} = $&decode_errors"

    * Current and step at every code
    let best = 0
    let k = 0
    while k lt 16
      let current = itail_ma[k]
      let itail_table[16 * t_index + k] = current
      echo "itail_t{$tag}_c{$&k}_ma = $&current"
      if k gt 0
        let step = 100 * (itail_ma[k] - itail_ma[k - 1]) / itail_ma[k - 1]
        echo "step_t{$tag}_c{$&k}_pct = $&step"
      end
      if abs(itail_ma[k] - 1000 * itargetv) lt abs(itail_ma[best] - 1000 * itargetv)
        let best = k
      end
      let k = k + 1
    end
    let found[t_index] = best
    let untrimmed = itail_ma[8]
    echo "itail_untrimmed_t{$tag}_ma = $&untrimmed"
    let iref_middle = iref_ua[8]
    echo "iref_untrimmed_t{$tag}_ua = $&iref_middle"
    let idd_middle = idd_ref_ua[8]
    echo "idd_ref_t{$tag}_ua = $&idd_middle"
    echo "code_t{$tag} = $&best"
    let trimmed = itail_ma[best]
    echo "itail_trimmed_t{$tag}_ma = $&trimmed"
  end
  let t_index = t_index + 1
end

if failed gt 0
  echo "Error: no drift without all three sweeps"
else
  * Drift: the code found at each start-up temperature, held at the other two
  let low = 1e9
  let high = 0
  let start = 0
  while start lt 3
    let code_held = found[start]
    let other = 0
    while other lt 3
      let value = itail_table[16 * other + code_held]
      if value lt low
        let low = value
      end
      if value gt high
        let high = value
      end
      let other = other + 1
    end
    let start = start + 1
  end
  echo "itail_drift_min_ma = $&low"
  echo "itail_drift_max_ma = $&high"
end
.endc
.end
