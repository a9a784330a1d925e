* xo_core_df: describing function, a sine across the pins and the current that it draws

* The deck above this text sets the corner, the csparams stop and step, the parameter peak (the
* sine's peak across the pins, twice the peak at one pin) and the xo32k instance xtop with
* xtal_c0 across its pins. The source floats, so the pin loops still set the pins' common level,
* and it sits behind a blocking capacitor, so the operating point is that of the open pins.
cblock xa drive 1u
vdrive drive xb dc 0 sin(0 {peak} 32768)

.control
set noaskquit
option klu

* Start-up bias
op
let current_na = (-i(vdd) - i(vddx)) * 1e9
print current_na

* Drive the pins and record the current into xa
tran $&step $&stop 0 $&step
let difference = v(xa) - v(xb)
let into_xa = -i(vdrive)
wrdata drive.txt difference into_xa
let drive_points = length(time)
print drive_points
.endc
.end
