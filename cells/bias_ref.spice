* bias_ref: nA current reference and bias tree

.subckt bias_ref vdd vss g1a g1b g2a g2b cm reg buf ptat ceiling

* PTAT core, 1:8 NMOS pair with rppd in the source of the large side
xmn1 nbias nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2a pcasc nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2b pcasc nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2c pcasc nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2d pcasc nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2e pcasc nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2f pcasc nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2g pcasc nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn2h pcasc nbias rsource vss sg13_lv_nmos w=0.3u l=20u ng=1
xr1 rsource vss vss rppd w=0.5u l=11000u b=0

* Cascoded PMOS mirror, stacked diodes on the pcasc side
xmp1a ptop pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmp1b ptop pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmp2a pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmp2b pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1
xmp1c nbias pcasc ptop vdd sg13_lv_pmos w=2u l=2u ng=1
xmp2c pcasc pcasc pbias vdd sg13_lv_pmos w=2u l=2u ng=1

* Start-up, off once nbias has discharged the start node
* The capacitor is a PMOS in accumulation in its own well, because an NMOS or PMOS
* capacitor in inversion leaks tens of nA through its thin gate oxide at ff_hot.
xmsu pcasc start nbias vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmst start nbias vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xcst start vdd start start sg13_lv_pmos w=5u l=5u ng=1

* Flat branch, source-gate voltage of xmp4 across rhigh
xr2 vdd sense vss rhigh w=0.5u l=5200u b=0
xmp4 loop sense vdd vdd sg13_lv_pmos w=1u l=2.5u ng=1
xmn4a loop nbias stack4a vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn4b stack4a nbias stack4b vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn4c stack4b nbias stack4c vss sg13_lv_nmos w=0.3u l=20u ng=1
xmn4d stack4c nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmp5 ceiling loop sense vdd sg13_lv_pmos w=1u l=1u ng=1
xmnf ceiling ceiling vss vss sg13_lv_nmos w=0.3u l=20u ng=1

* NMOS outputs from the ceiling line
xmg1a g1a ceiling vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmg1b g1b ceiling vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmbuf buf ceiling vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmcma cm ceiling cmstack vss sg13_lv_nmos w=0.3u l=20u ng=1
xmcmb cmstack ceiling vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmrga reg ceiling regstack vss sg13_lv_nmos w=0.3u l=20u ng=1
xmrgb regstack ceiling vss vss sg13_lv_nmos w=0.3u l=20u ng=1

* PTAT output, a copy of the core branch
xmptat ptat nbias vss vss sg13_lv_nmos w=0.3u l=20u ng=1

* Quarter copy into the G2 PMOS diodes
xmnpa g2casc ceiling copya vss sg13_lv_nmos w=0.3u l=20u ng=1
xmnpb copya ceiling copyb vss sg13_lv_nmos w=0.3u l=20u ng=1
xmnpc copyb ceiling copyc vss sg13_lv_nmos w=0.3u l=20u ng=1
xmnpd copyc ceiling vss vss sg13_lv_nmos w=0.3u l=20u ng=1
xmpc g2gate g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmpcc g2casc g2casc g2gate vdd sg13_lv_pmos w=0.5u l=5u ng=1

* Cascoded PMOS outputs G2, four units each
xmg2a1 g2atop g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmg2a2 g2atop g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmg2a3 g2atop g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmg2a4 g2atop g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmg2ac g2a g2casc g2atop vdd sg13_lv_pmos w=2u l=5u ng=1
xmg2b1 g2btop g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmg2b2 g2btop g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmg2b3 g2btop g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmg2b4 g2btop g2gate vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1
xmg2bc g2b g2casc g2btop vdd sg13_lv_pmos w=2u l=5u ng=1

.ends bias_ref
