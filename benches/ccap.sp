* ccap: each coupling capacitor of xo_ccap at the crystal frequency

* Drive XB of the first copy and XA of the second with 1 V, every other port held at 0 V
vxb1 xb1 0 dc 0 ac 1
vxa1 xa1 0 dc 0
vgna1 gna1 0 dc 0
vgpa1 gpa1 0 dc 0
vgnb1 gnb1 0 dc 0
vgpb1 gpb1 0 dc 0
vvss1 vss1 0 dc 0
x1 xa1 xb1 gna1 gpa1 gnb1 gpb1 vss1 xo_ccap

vxa2 xa2 0 dc 0 ac 1
vxb2 xb2 0 dc 0
vgna2 gna2 0 dc 0
vgpa2 gpa2 0 dc 0
vgnb2 gnb2 0 dc 0
vgpb2 gpb2 0 dc 0
vvss2 vss2 0 dc 0
x2 xa2 xb2 gna2 gpa2 gnb2 gpb2 vss2 xo_ccap

.control
set noaskquit
ac lin 1 32.768k 32.768k

* Read each capacitance from the current that its held end returns, C = |I| / (2 pi f V)
let scale = 1 / (2 * pi * 32.768e3)
let cna_pf = 1e12 * scale * mag(i(vgna1))
let cpa_pf = 1e12 * scale * mag(i(vgpa1))
let cnb_pf = 1e12 * scale * mag(i(vgnb2))
let cpb_pf = 1e12 * scale * mag(i(vgpb2))

* Compare the capacitors that face each other across the core
let n_match_pct = 200 * (cna_pf - cnb_pf) / (cna_pf + cnb_pf)
let p_match_pct = 200 * (cpa_pf - cpb_pf) / (cpa_pf + cpb_pf)

* Read the strays: pin to pin, and each gate to the pin of its own pair
let pins_ff = 1e15 * scale * mag(i(vxb2))
let gna_xa_ff = 1e15 * scale * mag(i(vgna2))
let gpa_xa_ff = 1e15 * scale * mag(i(vgpa2))
let gnb_xb_ff = 1e15 * scale * mag(i(vgnb1))
let gpb_xb_ff = 1e15 * scale * mag(i(vgpb1))

print cna_pf cpa_pf cnb_pf cpb_pf
print n_match_pct p_match_pct
print pins_ff gna_xa_ff gpa_xa_ff gnb_xb_ff gpb_xb_ff
.endc

.end
