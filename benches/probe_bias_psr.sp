Bias reference probe: supply rejection and the output device's headroom at the trimmed code
* For the bias reference's design record. At each temperature the trim code nearest itarget is
* found by one dc sweep and set by alter, then an op runs at vdd, vdd - 0.1 V and vdd + 0.1 V.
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
.csparam vddv={vdd}
.option rshunt=1e12

.control
set num_threads=1
* Vectors made before the first analysis outlive every analysis's plot. destroy all clears the
* last plot before each analysis, so that one that fails leaves nothing behind to print.
let vdd_nominal = vddv
let shifts = vector(3)
let shifts[0] = 0
let shifts[1] = -0.1
let shifts[2] = 0.1
let itail_at = vector(3) * 0
let iout_at = vector(3) * 0
let points = 0
let best = 0
let k = 0
let s = 0
let supply = 0
foreach t -40 27 125
  if $t lt 0
    let t_abs = -$t
    set tag = m$&t_abs
  else
    set tag = $t
  end
  option temp=$t
  alter Vdd dc = $&vdd_nominal
  let points = 0
  destroy all
  dc Vcode 0 15 1
  let itail_ma = -1000 * (i(Lop) + i(Lon))
  let points = length(itail_ma)
  if points lt 16
    echo "Error: the sweep at $t C gave $&points of 16 codes"
  else
    let best = 0
    let k = 1
    while k lt 16
      if abs(itail_ma[k] - 1000 * itargetv) lt abs(itail_ma[best] - 1000 * itargetv)
        let best = k
      end
      let k = k + 1
    end
    echo "code_t{$tag} = $&best"
    alter Vcode dc = $&best

    * Nominal, low and high supply
    let s = 0
    while s lt 3
      let supply = vdd_nominal + shifts[s]
      alter Vdd dc = $&supply
      destroy all
      op
      let itail_at[s] = -1000 * (i(Lop) + i(Lon))
      let iout_at[s] = 1e6 * i(Vout)
      if s lt 2
        * Headroom of the output device: its source-drain voltage against PSP's saturation voltage
        let vsd = v(vdd) - v(ibias)
        let vdsat = abs(@n.xref.xmo.nsg13_hv_pmos[vdss])
        let spare = vsd - vdsat
        if s eq 0
          set at = nominal
        else
          set at = low
        end
        echo "vsd_out_{$at}_t{$tag}_v = $&vsd"
        echo "vdsat_out_{$at}_t{$tag}_v = $&vdsat"
        echo "spare_out_{$at}_t{$tag}_v = $&spare"
      end
      let s = s + 1
    end
    let trimmed = itail_at[0]
    echo "itail_trimmed_t{$tag}_ma = $&trimmed"
    let iout_trimmed = iout_at[0]
    echo "iout_trimmed_t{$tag}_ua = $&iout_trimmed"
    let itail_sens = 100 * (itail_at[2] - itail_at[1]) / (0.2 * itail_at[0])
    echo "itail_sens_t{$tag}_pct_per_v = $&itail_sens"
    let iout_sens = 100 * (iout_at[2] - iout_at[1]) / (0.2 * iout_at[0])
    echo "iout_sens_t{$tag}_pct_per_v = $&iout_sens"
  end
end
.endc
.end
