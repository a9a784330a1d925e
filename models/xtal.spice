* Crystal models for the xo32k benches

* Each crystal has two pins, a and b, and takes the parameter r1, so that a
* bench swaps one for another by name alone. The motional arm runs from a
* through c1, node preset, l1, r1 and the zero-volt source vmotional to b.
* i(v.X.vmotional) is the motional current from a to b. To preset a motional
* current I0 without uic, hold the pins with .ic and set
* .ic v(X.preset) = V(b) + I0*r1: the operating point then carries I0 in l1.

* Worked-example crystal, 31.831 kHz series resonance, r1 from 30k to 40k
.subckt xtal_paper a b r1=40k
c1 a preset 2.5f
l1 preset series 10000
r1 series probe {r1}
vmotional probe b 0
c0 a b 10p
.ends xtal_paper

* Binding crystal, L1 placed for a series resonance of 32.768 kHz
.subckt xtal_32k a b r1=40k
c1 a preset 2.5f
l1 preset series 9436.27
r1 series probe {r1}
vmotional probe b 0
c0 a b 10p
.ends xtal_32k

* Start-up crystal, Q lowered 100 times at the same series resonance
.subckt xtal_32k_lowq a b r1=40k
c1 a preset 250f
l1 preset series 94.3627
r1 series probe {r1}
vmotional probe b 0
c0 a b 10p
.ends xtal_32k_lowq

* Shunt capacitance alone, for the stability kick
* r1 is accepted and unused, so that the instance line of any crystal fits.
.subckt xtal_c0 a b r1=40k
c0 a b 10p
.ends xtal_c0
