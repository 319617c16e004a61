* ----------------------------------------------------------------------------
* noise_cp.ctl    Cp at the cut with the virtual grounds held
* ----------------------------------------------------------------------------
* Run by scripts/noise.tcl on the circuit of noise.sp, started from that
* circuit's own operating point.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter choldp = 1
alter choldn = 1
ac dec 20 20 2g
let f = real(frequency)
let cp = imag(-i(v.xdut.vcut_vgp) / v(xdut.vgp_gate)) / (2 * pi * f)
let cpn = imag(-i(v.xdut.vcut_vgn) / v(xdut.vgn_gate)) / (2 * pi * f)
wrdata cp_ac.txt cp cpn
.endc
