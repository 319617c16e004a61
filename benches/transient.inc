* ----------------------------------------------------------------------------
* transient.inc    solver of the clocked modulator and loop harnesses
* ----------------------------------------------------------------------------
* These .options follow the configuration's own (gear, reltol = 1e-4) in the
* deck and replace them. reltol = 1e-3 takes less than half the CPU time of
* 1e-4, and 2e-3 stops listening-mode runs. trtol is ngspice's default. The
* step is held to 7.8125 ns (the audio clock period over 12.5) in both modes.
.options method=trap reltol=1e-3 klu
.param tmax = {1 / (10.24meg * 12.5)}
