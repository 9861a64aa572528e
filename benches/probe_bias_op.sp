Bias reference probe: the reference's inner currents and voltages at one trim code
* For the bias reference's design record, beside its hand calculation: the core's current, the
* complementary and the proportional terms, their sum, the master's and the output's current, at
* -40, 27 and 125 C.
* Run from the project's root like the probes of make probes, with the corner's model lines in place
* of the tt ones and its vdd as a last .param. The deck sets each temperature itself.
.param vdd=3.3 itarget=8e-3 f0=1.75e9 q_tank=10 rload=100 code=8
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

* Trim bits from the code, decoded as in benches/probe_bias_trim.sp
Vcode code 0 {code}
Bt0 trim0 0 V = v(vdd) * (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Bt1 trim1 0 V = v(vdd) * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bt2 trim2 0 V = v(vdd) * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bt3 trim3 0 V = v(vdd) * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))

.option rshunt=1e12

.control
set num_threads=1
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
  * Core
  let degen_mv = 1000 * v(xref.degen)
  echo "degen_t{$tag}_mv = $&degen_mv"
  let icore_ua = 1e6 * @n.xref.xmn2.nsg13_hv_nmos[ids]
  echo "icore_t{$tag}_ua = $&icore_ua"
  let overdrive_mv = 1000 * (@n.xref.xmn1.nsg13_hv_nmos[vgs] - @n.xref.xmn1.nsg13_hv_nmos[vth])
  echo "mn1_overdrive_t{$tag}_mv = $&overdrive_mv"
  * Complementary and proportional terms, their sum
  let vsg_ma = v(xref.ctop) - v(xref.cgate)
  echo "vsg_ma_t{$tag}_v = $&vsg_ma"
  let ictat_ua = 1e6 * @n.xref.xmf.nsg13_hv_pmos[ids]
  echo "ictat_t{$tag}_ua = $&ictat_ua"
  let iptat_ua = 1e6 * @n.xref.xmc.nsg13_hv_pmos[ids]
  echo "iptat_t{$tag}_ua = $&iptat_ua"
  let isum_ua = 1e6 * @n.xref.xms.nsg13_hv_nmos[ids]
  echo "isum_t{$tag}_ua = $&isum_ua"
  let header_mv = 1000 * (v(vddref) - v(xref.ctop))
  echo "header_drop_t{$tag}_mv = $&header_mv"
  * Mirror, output and start-up
  let imaster_ua = 1e6 * @n.xref.xmm.nsg13_hv_pmos[ids]
  echo "imaster_t{$tag}_ua = $&imaster_ua"
  let iout_ua = 1e6 * i(Vout)
  echo "iout_t{$tag}_ua = $&iout_ua"
  let ipullup_ua = 1e6 * @n.xref.xsd.nsg13_hv_nmos[ids]
  echo "ipullup_t{$tag}_ua = $&ipullup_ua"
  let sense_mv = 1000 * v(xref.sense)
  echo "sense_t{$tag}_mv = $&sense_mv"
  let itail_ma = -1000 * (i(Lop) + i(Lon))
  echo "itail_t{$tag}_ma = $&itail_ma"
end
.endc
.end
