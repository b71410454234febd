ratedcoil_frontend whole circuit, coupling calibration from zero field

.include benches/whole_circuit.spice

.options klu

* hold the logic in reset through the settle
.param trelease=10m

* land inside the one-sided field rows by more than the 0.6% that the tight
* tolerances settle above the defaults
.csparam cal_aim = {coil_peak > 4.25 ? coil_peak*1.011 : coil_peak*0.989}
.param cal_quiescent_ua=8.3
.csparam cal_sink = {2*(cal_quiescent_ua + 1.13*load_ua)*1e-6}

.control
set num_threads=1
let cal_gtank = 13.3e-6
set cal_step = 100n
set cal_stop = 1.1m
set cal_end = 1.1m
set cal_saves = ( v(coil_a) v(coil_b) )
.endc

.include benches/coupling.ctl

.control
echo "coupling_k = $&kc"
echo "coil_peak_settle_v = $&vpeak"
rusage time
.endc
.end
