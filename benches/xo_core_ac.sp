* xo_core_ac: negative resistance, supply current, small-signal elements and kick at the start-up bias

* The deck above this text sets the corner, the csparams ratio_p and ratio_n (the mirror ratios of
* the drivers), kick_current and kick_width (the pulse that kicks the pins apart), kick_delay,
* stop and step, and the xo32k instance xtop with xtal_c0 across its pins. The source ikick
* carries the unit .ac current and the kick pulse from xb into xa, and nothing at DC.
ikick xb xa dc 0 ac 1 pulse(0 {kick_current} {kick_delay} 1n 1n {kick_width} 1)

.control
set noaskquit
option klu

* Start-up bias
op
let current_na = (-i(vdd) - i(vddx)) * 1e9
let supply_vdd_na = -i(vdd) * 1e9
let supply_vddx_na = -i(vddx) * 1e9
let pin_a = v(xa)
let pin_b = v(xb)
let pair_a_na = abs(@n.xtop.xcore.xclamp_pa.nsg13_lv_pmos[ids]) * ratio_p * 1e9
print current_na supply_vdd_na supply_vddx_na pin_a pin_b pair_a_na

* Sum the PMOS drivers of xa and their drain capacitance
let gm_p = 0
let gds_p = 0
let gate_p = abs(@n.xtop.xcore.xclamp_pa.nsg13_lv_pmos[cgg])
let drain_p = 0
let unit = 1
repeat $&ratio_p
  let gm_p = gm_p + @n.xtop.xcore.xdriver_pa_{$&unit}.nsg13_lv_pmos[gm]
  let gds_p = gds_p + @n.xtop.xcore.xdriver_pa_{$&unit}.nsg13_lv_pmos[gds]
  let gate_p = gate_p + abs(@n.xtop.xcore.xdriver_pa_{$&unit}.nsg13_lv_pmos[cgg])
  let drain_p = drain_p + abs(@n.xtop.xcore.xdriver_pa_{$&unit}.nsg13_lv_pmos[cdd])
  let unit = unit + 1
end
let clamp_gm_p = @n.xtop.xcore.xclamp_pa.nsg13_lv_pmos[gm]
let clamp_gds_p = @n.xtop.xcore.xclamp_pa.nsg13_lv_pmos[gds]
print gm_p gds_p gate_p drain_p clamp_gm_p clamp_gds_p

* Sum each level of the NMOS driver stacks of xa, level 1 on the pin
let gate_n = 0
let level = 1
repeat 3
  let gm_n_{$&level} = 0
  let gmb_n_{$&level} = 0
  let gds_n_{$&level} = 0
  let unit = 1
  repeat $&ratio_n
    let gm_n_{$&level} = gm_n_{$&level} + @n.xtop.xcore.xdriver_na_{$&level}_{$&unit}.nsg13_lv_nmos[gm]
    let gmb_n_{$&level} = gmb_n_{$&level} + @n.xtop.xcore.xdriver_na_{$&level}_{$&unit}.nsg13_lv_nmos[gmb]
    let gds_n_{$&level} = gds_n_{$&level} + @n.xtop.xcore.xdriver_na_{$&level}_{$&unit}.nsg13_lv_nmos[gds]
    let gate_n = gate_n + abs(@n.xtop.xcore.xdriver_na_{$&level}_{$&unit}.nsg13_lv_nmos[cgg])
    let unit = unit + 1
  end
  let clamp_gm_n_{$&level} = @n.xtop.xcore.xclamp_na_{$&level}.nsg13_lv_nmos[gm]
  let clamp_gmb_n_{$&level} = @n.xtop.xcore.xclamp_na_{$&level}.nsg13_lv_nmos[gmb]
  let clamp_gds_n_{$&level} = @n.xtop.xcore.xclamp_na_{$&level}.nsg13_lv_nmos[gds]
  let gate_n = gate_n + abs(@n.xtop.xcore.xclamp_na_{$&level}.nsg13_lv_nmos[cgg])
  let level = level + 1
end
let drain_n = 0
let unit = 1
repeat $&ratio_n
  let drain_n = drain_n + abs(@n.xtop.xcore.xdriver_na_1_{$&unit}.nsg13_lv_nmos[cdd])
  let unit = unit + 1
end
print gm_n_1 gmb_n_1 gds_n_1 gm_n_2 gmb_n_2 gds_n_2 gm_n_3 gmb_n_3 gds_n_3
print clamp_gm_n_1 clamp_gmb_n_1 clamp_gds_n_1 clamp_gm_n_2 clamp_gmb_n_2 clamp_gds_n_2
print clamp_gm_n_3 clamp_gmb_n_3 clamp_gds_n_3 gate_n drain_n

* Add the pin loop's devices on xa and the coupling capacitors
let drain_loop = abs(@n.xtop.xcore.xpush_pa_1.nsg13_lv_pmos[cdd]) + abs(@n.xtop.xcore.xpull_pa_1.nsg13_lv_nmos[cdd]) + abs(@n.xtop.xcore.xfilter_pa.nsg13_lv_pmos[cgg])
let coupling_n = @c.xtop.xcore.xcoupling.xccna_1.c1[capacitance] + @c.xtop.xcore.xcoupling.xccna_2.c1[capacitance]
let coupling_p = @c.xtop.xcore.xcoupling.xccpa_1.c1[capacitance] + @c.xtop.xcore.xcoupling.xccpa_2.c1[capacitance]
print drain_loop coupling_n coupling_p

* Impedance across the pins at 32.768 kHz, C0 in place
ac lin 1 32768 32768
let rneg_kohm = -real(v(xa) - v(xb)) / 1e3
let reactance_kohm = imag(v(xa) - v(xb)) / 1e3
print rneg_kohm reactance_kohm

* Kick the pins apart and follow them
tran $&step $&stop 0 $&step
wrdata kick.txt v(xa) - v(xb)
let kick_points = length(time)
print kick_points
.endc
.end
