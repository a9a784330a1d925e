* xo_ccap: coupling capacitors of the oscillator core
* Written by scripts/schematics.py from src/dasher_quartz/blocks/xo_ccap.py

.subckt xo_ccap xa xb gna gpa gnb gpb vss
xccna_1 gna xb cap_cmim w=12.86u l=12.86u
xccna_2 gna xb cap_cmim w=12.86u l=12.86u
xccpa_1 gpa xb cap_cmim w=12.86u l=12.86u
xccpa_2 gpa xb cap_cmim w=12.86u l=12.86u
xccpb_1 gpb xa cap_cmim w=12.86u l=12.86u
xccpb_2 gpb xa cap_cmim w=12.86u l=12.86u
xccnb_1 gnb xa cap_cmim w=12.86u l=12.86u
xccnb_2 gnb xa cap_cmim w=12.86u l=12.86u
.ends xo_ccap
