* ----------------------------------------------------------------------------
* transient.inc    solver of the clocked modulator and loop harnesses
* ----------------------------------------------------------------------------
* These .options follow the configuration's own (gear, reltol = 1e-4) in the
* deck and replace them. reltol = 1e-3 takes less than half the CPU time of
* 1e-4, and 2e-3 stops listening-mode runs. ngspice's default trtol of 7
* stopped most corners at every step limit tried, and trtol = 2 with a step
* limit of 7.8125 ns stopped the fast corner, so the harness keeps trtol = 2
* and a step limit of 3.90625 ns (the audio clock period over 25) in both
* modes.
.options method=trap reltol=1e-3 trtol=2 klu
.param tmax = {1 / (10.24meg * 25)}
