ratedcoil_frontend whole circuit from zero field at the tight tolerances

.include benches/whole_circuit.spice

* resolve every flip-flop edge and every switch edge
* The defaults step over clock edges, and at trtol of 1 or more the
* trapezoidal integrator still overshoots the blocking switch's gate by
* tenths of a volt at its edges, where device voltages are judged.
.options chgtol=1e-16 trtol=0.5 klu

* run to two carrier cycles after the fourth bit
.csparam tstop = {trelease + 162*8u}

.control
set num_threads=1
tran 100n $&tstop 0 100n
write run.raw
rusage time
.endc
.end
