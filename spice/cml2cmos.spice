* CML to CMOS converter, one clock phase

* The rising output edge always follows inp rising through inn, so the four
* copies with swapped inputs give four edges of the same kind. The pair's
* tail is a plain resistor, so the stage needs no bias from the tracking loop.
.subckt cml2cmos inp inn out vdd vss

* input pair and mirror load
XMA mirror inp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ 0.25 V overdrive at 20 uA keeps the tail low
XMB stage inn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ matched to XMA
XMC mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ small diode keeps the mirror pole high
XMD stage mirror vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ matched to XMC

* tail resistor
XRT tail vss vss rppd w=0.5u l=15u $ about 7.9 kohm, 40 uA at 1.2 V

* output inverters
XMN1 drive stage vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as={1u*0.34u} ad={1u*0.34u} ps={2*(1u+0.34u)} pd={2*(1u+0.34u)} $ light load on the pair's output
XMP1 drive stage vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ twice XMN1 for equal edges
XMN2 out drive vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as={2u*0.34u} ad={2u*0.34u} ps={2*(2u+0.34u)} pd={2*(2u+0.34u)} $ drives 10 to 15 fF of phase load
XMP2 out drive vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as={4u*0.34u} ad={4u*0.34u} ps={2*(4u+0.34u)} pd={2*(4u+0.34u)} $ twice XMN2 for equal edges

.ends cml2cmos
