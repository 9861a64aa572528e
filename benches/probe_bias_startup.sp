Bias reference probe: start-up of the slice's tail current from zero after a VDD ramp
* For the bias reference's design record. VDD ramps from 0 V and every node starts at 0 V (uic), so
* only the start-up circuit can start the reference. t_settle runs from VDD reaching 90% until the
* tail current enters and stays within 2% of its op value at the same code and temperature.
* Run from the project's root like the probes of make probes, with the corner's model lines in place
* of the tt ones and its vdd as a last .param. The deck sets each temperature itself.
.param vdd=3.3 itarget=8e-3 f0=1.75e9 q_tank=10 rload=100 ramp=1e-6 after=100e-6 code=8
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

* The op takes the dc value, the transient the ramp
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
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

* Trim bits from the code, decoded as in benches/probe_bias_trim.sp and following VDD up
Vcode code 0 {code}
Bt0 trim0 0 V = v(vdd) * (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bt1 trim1 0 V = v(vdd) * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bt2 trim2 0 V = v(vdd) * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bt3 trim3 0 V = v(vdd) * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))

.csparam vddv={vdd}
.csparam itargetv={itarget}
.csparam rampv={ramp}
.csparam afterv={after}
.option rshunt=1e12
* The trapezoidal method stopped on a too-small time step at the output node at ff_cold, -40 C,
* as the reference came up after the 1 us ramp. Gear integration runs it through.
.option method=gear

.control
set num_threads=1
* Steps of at most a hundredth of the ramp, and never above 0.5 us
let tstop = rampv + afterv
let tmax = rampv / 100
if tmax gt 5e-7
  let tmax = 5e-7
end
let v90 = 0.9 * vddv
foreach t -40 27 125
  if $t lt 0
    let t_abs = -$t
    set tag = m$&t_abs
  else
    set tag = $t
  end
  option temp=$t
  destroy all
  op
  let iop = -(i(Lop) + i(Lon))
  let iop_ma = 1000 * iop
  echo "iop_t{$tag}_ma = $&iop_ma"
  * In operation: the start-up device's leftover current, the two leakers' and the reference's
  * own supply
  let istart_na = 1e9 * abs(@n.xref.xst.nsg13_hv_nmos[ids])
  echo "istart_op_t{$tag}_na = $&istart_na"
  let ileak_n_na = 1e9 * abs(@n.xref.xln.nsg13_hv_nmos[ids])
  echo "ileak_n_op_t{$tag}_na = $&ileak_n_na"
  let ileak_p_na = 1e9 * abs(@n.xref.xlp.nsg13_hv_pmos[ids])
  echo "ileak_p_op_t{$tag}_na = $&ileak_p_na"
  let icore_ua = 1e6 * abs(@n.xref.xmn2.nsg13_hv_nmos[ids])
  echo "icore_op_t{$tag}_ua = $&icore_ua"
  let idd_ref = 1e6 * (i(Vref) - i(Vout))
  echo "idd_ref_t{$tag}_ua = $&idd_ref"
  set iop_now = $&iop

  tran 1n $&tstop 0 $&tmax uic
  let itail = -(i(Lop) + i(Lon))
  let n = length(time)
  let t_last = time[n - 1]
  * A transient that stopped early proves nothing either way
  if t_last lt 0.999999 * tstop
    echo "Error: the transient stopped at $&t_last s of $&tstop s"
  else
    let index = vector(n)
    meas tran t90 when v(vdd)=$&v90 rise=1
    let outside = abs(itail / $iop_now - 1) gt 0.02
    let last_out = vecmax(outside * index)
    let itail_end = 1000 * itail[n - 1]
    echo "itail_end_t{$tag}_ma = $&itail_end"
    let after_90 = time gt t90
    let itail_peak = 1000 * vecmax(itail * after_90)
    echo "itail_peak_t{$tag}_ma = $&itail_peak"
    * Without its start-up device the reference has a second op at zero current, which the op
    * may find. A settled value from it would pass a reference that never starts.
    if $iop_now lt 0.5 * itargetv
      echo "Error: the op found the reference at zero current, so there is no settled value"
    else
      * Entering the band before VDD reaches 90% counts as no time
      if outside[n - 1] eq 0
        let t_enter = 1e6 * (time[last_out + 1] - t90)
        let t_settle = t_enter
        if t_settle lt 0
          let t_settle = 0
        end
        echo "t_enter_t{$tag}_us = $&t_enter"
        echo "t_settle_t{$tag}_us = $&t_settle"
      else
        echo "no settle: the tail current is not within 2% of its op value at the end"
      end
    end
  end
end
.endc
.end
