* ----------------------------------------------------------------------------
* drains_no_tail.spice    two input devices with no common source
* ----------------------------------------------------------------------------

.subckt integ1 vdd vss vgp vgn outp outn
X0 outp vgp tailp vdd sg13_hv_pmos w=25u l=0.45u
X1 outn vgn tailn vdd sg13_hv_pmos w=25u l=0.45u
X2 tailp bias vdd vdd sg13_hv_pmos w=25u l=5u
X3 tailn bias vdd vdd sg13_hv_pmos w=25u l=5u
.ends
