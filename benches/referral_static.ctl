* ----------------------------------------------------------------------------
* referral_static.ctl    virtual-ground shift of a pair drain current
* ----------------------------------------------------------------------------
* Run by scripts/referral.tcl on the circuit of the noise testbench, which
* holds integ1 in the integration phase, with drain_current set as a
* .csparam.
.control
set num_threads=1
let reverse = -drain_current

alter idrain dc = $&drain_current
op
let shift = v(xdut.vgp) - v(xdut.vgn)
set plus = "$&shift"

alter idrain dc = $&reverse
op
let shift = v(xdut.vgp) - v(xdut.vgn)
echo "current $&drain_current plus $plus minus $&shift" > static_shift.txt
.endc
