* iref: currents, supply sensitivity and start-up of bias_ref

* Supply and output levels
* Hold each output where its load will hold it: G1 and the PTAT copy near a PMOS
* diode below VDD, G2 near an NMOS diode, the others at mid-supply.
.param level_sink={vdd-0.4}
.param level_source=0.3
.param level_mid={vdd/2}
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vg1a g1a 0 {level_sink}
vg1b g1b 0 {level_sink}
vg2a g2a 0 {level_source}
vg2b g2b 0 {level_source}
vcm cm 0 {level_mid}
vreg reg 0 {level_mid}
vbuf buf 0 {level_mid}
vptat ptat 0 {level_sink}
idraw ceiling 0 0
xdut vdd 0 g1a g1b g2a g2b cm reg buf ptat ceiling bias_ref

.control
set noaskquit

* Operating point at the corner supply
op
let ig1a = -i(vg1a)
let ig1b = -i(vg1b)
let ig2a = i(vg2a)
let ig2b = i(vg2b)
let icm = -i(vcm)
let ireg = -i(vreg)
let ibuf = -i(vbuf)
let iptat = -i(vptat)
let idd = -i(vsupply) - ig2a - ig2b
let iflat = ig1a
let iptat_na = iptat * 1e9
let iflat_na = iflat * 1e9
let ig1a_na = ig1a * 1e9
let ig1b_na = ig1b * 1e9
let ig2a_na = ig2a * 1e9
let ig2b_na = ig2b * 1e9
let icm_na = icm * 1e9
let ireg_na = ireg * 1e9
let ibuf_na = ibuf * 1e9
let idd_na = idd * 1e9
print iptat_na iflat_na ig1a_na ig1b_na ig2a_na ig2b_na icm_na ireg_na ibuf_na idd_na

* Draw a quarter of the flat current from the ceiling node
alter idraw dc = 0.25 * op1.iflat
op
let g1_scale = -i(vg1a) / op1.ig1a
let g2_scale = i(vg2a) / op1.ig2a
let ceiling_track = g2_scale / g1_scale
print g1_scale g2_scale ceiling_track
alter idraw dc = 0

* Flat current at both supply ends
alter vsupply dc = 1.08
op
let flat_low = -i(vg1a)
alter vsupply dc = 1.32
op
let flat_high = -i(vg1a)
let dflat_pct = 100 * (flat_high - op3.flat_low) / op1.iflat
print dflat_pct
alter vsupply dc = {vdd}

* Start-up from a 10 us supply ramp
* Start the run with uic so that every node begins at 0 V, because the operating
* point would otherwise be solved at the corner supply and the ramp would start from it.
tran 1u 2m uic
let rise_flat = -i(vg1a)
let rise_ptat = -i(vptat)
meas tran flat_final avg rise_flat from=1.8m to=2m
meas tran ptat_final avg rise_ptat from=1.8m to=2m
let flat_mark = 0.9 * flat_final
let ptat_mark = 0.9 * ptat_final
meas tran t_flat when rise_flat=flat_mark rise=last
meas tran t_ptat when rise_ptat=ptat_mark rise=last
let tstart = t_flat
if t_ptat > t_flat
  let tstart = t_ptat
end
let tstart_us = 1e6 * tstart
print tstart_us
.endc

.end
