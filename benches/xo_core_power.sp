* xo_core_power: both pins after power-up, from the preset of the pin loops

* The deck above this text sets the csparams stop and step and adds the sources that pull each
* integrator and filter node to its preset early in the transient.
.control
set noaskquit
option klu

tran $&step $&stop
wrdata power.txt v(xa) v(xb)
let pin_a_end = v(xa)[length(v(xa)) - 1]
let pin_b_end = v(xb)[length(v(xb)) - 1]
print pin_a_end pin_b_end
.endc
.end
