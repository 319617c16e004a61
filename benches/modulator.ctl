* ----------------------------------------------------------------------------
* modulator.ctl    whole-modulator transient and its stop check
* ----------------------------------------------------------------------------
.control
tran $&tmax $&tstop 0 $&tmax

* A transient that stops early (timestep too small) prints no figure.
let tend = time[length(time) - 1]
if tend < tstop * 0.9999
  echo "transient stopped at $&tend s"
  quit 1
end
.endc
