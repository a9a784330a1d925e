* xo_core_op: pin levels, clamps and trims of xo32k at both ends of the bias range

* The deck above this text sets the corner, the csparams half (half the supply), ratio_p and ratio_n
* (the mirror ratios of the drivers) and leakage (1 to measure the NMOS drivers at V_GS = 0, 0 to
* skip it), and the xo32k instance xtop with xtal_c0 across its pins. The pins and
* the NMOS gate lines sit behind 1e15 Ohm holds that only the leakage step closes.
vhold_a hold_a 0 dc 0
vhold_b hold_b 0 dc 0
rhold_a xa hold_a 1e15
rhold_b xb hold_b 1e15
rshort_a xtop.g2a 0 1e15
rshort_b xtop.g2b 0 1e15
idraw xtop.regulated 0 dc 0

.control
set noaskquit
option klu


* Start-up bias, loops closed
op
let line = @n.xtop.xreference.xmnr_1.nsg13_lv_nmos[ids]
let line_start_na = line * 1e9
let reference_start = v(xtop.xcore.reference)
let pin_a_start = v(xa)
let pin_b_start = v(xb)
let integrator_a_start = v(xtop.xcore.integrator_a)
let integrator_b_start = v(xtop.xcore.integrator_b)
let clamp_n_a_start = v(xtop.g2a)
let clamp_n_b_start = v(xtop.g2b)
let clamp_p_a_start = v(vddx) - v(xtop.g1a)
let clamp_p_b_start = v(vddx) - v(xtop.g1b)
let current_start_na = (-i(vdd) - i(vddx)) * 1e9
let supply_vdd_start_na = -i(vdd) * 1e9
let supply_vddx_start_na = -i(vddx) * 1e9
let pair_a_start_na = @n.xtop.xcore.xclamp_pa.nsg13_lv_pmos[ids] * ratio_p * 1e9
let pair_b_start_na = @n.xtop.xcore.xclamp_pb.nsg13_lv_pmos[ids] * ratio_p * 1e9
let floor_n_a_start = v(xtop.xcore.driver_na_1) + @n.xtop.xcore.xdriver_na_1_1.nsg13_lv_nmos[vdss]
let floor_n_b_start = v(xtop.xcore.driver_nb_1) + @n.xtop.xcore.xdriver_nb_1_1.nsg13_lv_nmos[vdss]
let floor_p_a_start = abs(@n.xtop.xcore.xdriver_pa_1.nsg13_lv_pmos[vdss])
let floor_p_b_start = abs(@n.xtop.xcore.xdriver_pb_1.nsg13_lv_pmos[vdss])
let clamp_current_a_start_na = @n.xtop.xcore.xclamp_na_1.nsg13_lv_nmos[ids] * 1e9
let clamp_current_b_start_na = @n.xtop.xcore.xclamp_nb_1.nsg13_lv_nmos[ids] * 1e9
let trim_a_start_na = abs(@n.xtop.xcore.xtrim_ca.nsg13_lv_pmos[ids]) * 1e9
let trim_b_start_na = abs(@n.xtop.xcore.xtrim_cb.nsg13_lv_pmos[ids]) * 1e9
let tail_a_start_na = @n.xtop.xcore.xtrim_ta_1.nsg13_lv_nmos[ids] * 1e9
let tail_b_start_na = @n.xtop.xcore.xtrim_tb_1.nsg13_lv_nmos[ids] * 1e9
print line_start_na reference_start pin_a_start pin_b_start integrator_a_start integrator_b_start
print clamp_n_a_start clamp_n_b_start clamp_p_a_start clamp_p_b_start current_start_na
print supply_vdd_start_na supply_vddx_start_na
print pair_a_start_na pair_b_start_na floor_n_a_start floor_n_b_start floor_p_a_start floor_p_b_start
print clamp_current_a_start_na clamp_current_b_start_na trim_a_start_na trim_b_start_na
print tail_a_start_na tail_b_start_na

* Lowest setting, four fifths of the regulated line drawn by the bench. Sweep the draw up in
* steps, since each step then starts from the last and Newton's method keeps the running state.
let draw_stop = 0.8 * line
let draw_step = draw_stop / 20
dc idraw 0 $&draw_stop $&draw_step
let last = length(v(xa)) - 1
let line_low_na = @n.xtop.xreference.xmnr_1.nsg13_lv_nmos[ids] * 1e9
let pin_a_low = v(xa)[last]
let pin_b_low = v(xb)[last]
let integrator_a_low = v(xtop.xcore.integrator_a)[last]
let integrator_b_low = v(xtop.xcore.integrator_b)[last]
let clamp_n_a_low = v(xtop.g2a)[last]
let clamp_n_b_low = v(xtop.g2b)[last]
let clamp_p_a_low = v(vddx)[last] - v(xtop.g1a)[last]
let clamp_p_b_low = v(vddx)[last] - v(xtop.g1b)[last]
let current_low_na = (-i(vdd)[last] - i(vddx)[last]) * 1e9
let pair_a_low_na = @n.xtop.xcore.xclamp_pa.nsg13_lv_pmos[ids] * ratio_p * 1e9
let pair_b_low_na = @n.xtop.xcore.xclamp_pb.nsg13_lv_pmos[ids] * ratio_p * 1e9
let floor_n_a_low = v(xtop.xcore.driver_na_1)[last] + @n.xtop.xcore.xdriver_na_1_1.nsg13_lv_nmos[vdss]
let floor_n_b_low = v(xtop.xcore.driver_nb_1)[last] + @n.xtop.xcore.xdriver_nb_1_1.nsg13_lv_nmos[vdss]
let floor_p_a_low = abs(@n.xtop.xcore.xdriver_pa_1.nsg13_lv_pmos[vdss])
let floor_p_b_low = abs(@n.xtop.xcore.xdriver_pb_1.nsg13_lv_pmos[vdss])
let clamp_current_a_low_na = @n.xtop.xcore.xclamp_na_1.nsg13_lv_nmos[ids] * 1e9
let clamp_current_b_low_na = @n.xtop.xcore.xclamp_nb_1.nsg13_lv_nmos[ids] * 1e9
let trim_a_low_na = abs(@n.xtop.xcore.xtrim_ca.nsg13_lv_pmos[ids]) * 1e9
let trim_b_low_na = abs(@n.xtop.xcore.xtrim_cb.nsg13_lv_pmos[ids]) * 1e9
let tail_a_low_na = @n.xtop.xcore.xtrim_ta_1.nsg13_lv_nmos[ids] * 1e9
let tail_b_low_na = @n.xtop.xcore.xtrim_tb_1.nsg13_lv_nmos[ids] * 1e9
print line_low_na pin_a_low pin_b_low integrator_a_low integrator_b_low
print clamp_n_a_low clamp_n_b_low clamp_p_a_low clamp_p_b_low current_low_na pair_a_low_na pair_b_low_na
print floor_n_a_low floor_n_b_low floor_p_a_low floor_p_b_low
print clamp_current_a_low_na clamp_current_b_low_na trim_a_low_na trim_b_low_na tail_a_low_na tail_b_low_na

* NMOS drivers with their gates shorted to ground and the pins held at half the supply
if leakage > 0
alter idraw dc = op1.draw_stop
alter vhold_a dc = half
alter vhold_b dc = half
alter rhold_a = 1e-3
alter rhold_b = 1e-3
alter rshort_a = 1e-3
alter rshort_b = 1e-3
op
let nmos_a = 0
let nmos_b = 0
let unit = 1
repeat $&ratio_n
  let nmos_a = nmos_a + @n.xtop.xcore.xdriver_na_1_{$&unit}.nsg13_lv_nmos[ids]
  let nmos_b = nmos_b + @n.xtop.xcore.xdriver_nb_1_{$&unit}.nsg13_lv_nmos[ids]
  let unit = unit + 1
end
let leakage_a_na = nmos_a * 1e9
let leakage_b_na = nmos_b * 1e9
let line_leakage_na = @n.xtop.xreference.xmnr_1.nsg13_lv_nmos[ids] * 1e9
print leakage_a_na leakage_b_na line_leakage_na
end
.endc
.end
