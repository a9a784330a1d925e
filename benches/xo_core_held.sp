* xo_core_held: each pair's own imbalance, its pin held at half the supply and its trim centred

* The deck above this text sets the corner, the csparams ratio_p and ratio_n (the mirror ratios of
* the drivers) and the xo32k instance xtop with xtal_c0 across its pins. Each integrator follows
* the reference tap at two thirds of the supply, where its trim pair steers half its tail.
vhold_a xa 0 dc {half}
vhold_b xb 0 dc {half}
ecentre_a xtop.xcore.integrator_a 0 xtop.xcore.reference_high 0 1
ecentre_b xtop.xcore.integrator_b 0 xtop.xcore.reference_high 0 1

.control
set noaskquit
option klu

op
let nmos_a = 0
let nmos_b = 0
let pmos_a = 0
let pmos_b = 0
let unit = 1
repeat $&ratio_p
  let pmos_a = pmos_a + @n.xtop.xcore.xdriver_pa_{$&unit}.nsg13_lv_pmos[ids]
  let pmos_b = pmos_b + @n.xtop.xcore.xdriver_pb_{$&unit}.nsg13_lv_pmos[ids]
  let unit = unit + 1
end
let unit = 1
repeat $&ratio_n
  let nmos_a = nmos_a + @n.xtop.xcore.xdriver_na_1_{$&unit}.nsg13_lv_nmos[ids]
  let nmos_b = nmos_b + @n.xtop.xcore.xdriver_nb_1_{$&unit}.nsg13_lv_nmos[ids]
  let unit = unit + 1
end
let nmos_a_na = nmos_a * 1e9
let nmos_b_na = nmos_b * 1e9
let pmos_a_na = abs(pmos_a) * 1e9
let pmos_b_na = abs(pmos_b) * 1e9
print nmos_a_na nmos_b_na pmos_a_na pmos_b_na
.endc
.end
