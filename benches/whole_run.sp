ratedcoil_frontend whole circuit, logic running at the tight tolerances

.include benches/whole_circuit.spice

* resolve every flip-flop edge; the defaults step over clock edges
.options chgtol=1e-16 trtol=0.5 klu

* run from the restart to two carrier cycles after the fourth bit
.csparam tstop = {trelease - tshift + 162*8u}

.control
set num_threads=1
tran 100n $&tstop 0 100n uic
write run.raw
rusage time
.endc
.end
