* xo_core_loop: pin impedance with the pin loops closed, then held open

* The deck above this text sets the corner, xtop with xtal_c0, the csparams draw (the fraction of the
* regulated line that the bench draws) and hold (1 to keep the integrators still in the closed run as
* well, which leaves the proportional path alone), and the ac current sources into the pins. Holding each filter
* node at its own operating-point voltage opens both loops. Hold each integrator and the two reference
* taps as well, since an integrator's level is otherwise free once its input stops, and the reference
* stack carries so little current at ss_cold that a second operating point may leave it a few mV away.
* The pins too are held at their level in the open run, through 1e12 H, which is a short at DC and
* above 1 TOhm at 0.1 Hz, so that Newton's method finds the same point there at every corner.
vheld_a held_a 0 dc 0
vheld_b held_b 0 dc 0
rheld_a xtop.xcore.filter_a held_a 1e15
rheld_b xtop.xcore.filter_b held_b 1e15
vkept_a kept_a 0 dc 0
vkept_b kept_b 0 dc 0
rkept_a xtop.xcore.integrator_a kept_a 1e15
rkept_b xtop.xcore.integrator_b kept_b 1e15
vkept_r kept_r 0 dc 0
vkept_h kept_h 0 dc 0
rkept_r xtop.xcore.reference kept_r 1e15
rkept_h xtop.xcore.reference_high kept_h 1e15
vpinned_a pinned_a 0 dc 0
vpinned_b pinned_b 0 dc 0
rpinned_a xa pinned_a_choke 1e15
rpinned_b xb pinned_b_choke 1e15
lpinned_a pinned_a_choke pinned_a 1e12
lpinned_b pinned_b_choke pinned_b 1e12
idraw xtop.regulated 0 dc 0

.control
set noaskquit
option klu


* Operating point at the chosen end of the bias range
op
let line = @n.xtop.xreference.xmnr_1.nsg13_lv_nmos[ids]
alter idraw dc = draw * line
op
let filter_a = v(xtop.xcore.filter_a)
let filter_b = v(xtop.xcore.filter_b)
let integrator_a = v(xtop.xcore.integrator_a)
let integrator_b = v(xtop.xcore.integrator_b)
let reference = v(xtop.xcore.reference)
let reference_high = v(xtop.xcore.reference_high)
let pin_a_loop = v(xa)
let pin_b_loop = v(xb)
let gate_n_loop = v(xtop.g2a)
let gate_p_loop = v(xtop.g1a)
let sense_gm = @n.xtop.xcore.xsense_fa.nsg13_lv_nmos[gm]
let trim_gm = @n.xtop.xcore.xtrim_aa.nsg13_lv_nmos[gm]
let degeneration_gm = @n.xtop.xcore.xdegenerate_aa.nsg13_lv_nmos[gm]
print filter_a filter_b pin_a_loop pin_b_loop sense_gm trim_gm degeneration_gm

* Loops closed, the integrators held still when asked
if hold > 0
alter vkept_a dc = integrator_a
alter vkept_b dc = integrator_b
alter rkept_a = 1e-3
alter rkept_b = 1e-3
end
ac dec 20 0.1 100k
wrdata closed.txt v(xa)

* Loops held open at the same operating point
alter vheld_a dc = op2.filter_a
alter vheld_b dc = op2.filter_b
alter vkept_a dc = op2.integrator_a
alter vkept_b dc = op2.integrator_b
alter vkept_r dc = op2.reference
alter vkept_h dc = op2.reference_high
alter vpinned_a dc = op2.pin_a_loop
alter vpinned_b dc = op2.pin_b_loop
alter rpinned_a = 1e-3
alter rpinned_b = 1e-3
alter rkept_r = 1e-3
alter rkept_h = 1e-3
alter rheld_a = 1e-3
alter rheld_b = 1e-3
alter rkept_a = 1e-3
alter rkept_b = 1e-3
op
let filter_a_held = v(xtop.xcore.filter_a)
let gate_move = max(abs(v(xtop.g2a) - op2.gate_n_loop), abs(v(xtop.g1a) - op2.gate_p_loop))
print filter_a_held gate_move
ac dec 20 0.1 100k
wrdata open.txt v(xa)
.endc
.end
