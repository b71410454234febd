ratedcoil_frontend whole circuit from zero field

.param coil_peak=3.5 load_ua=0 kc=0.035
.param trelease=1.1m tbit=256u
.include spice/coil_model.spice
.include spice/ratedcoil_frontend.spice

* reader and coupled tag coil
vdrive drive 0 sin(0 0.5 125k)
xcoil drive reader coil_a coil_b coil_model kc={kc} ctune=344p
vlevel level 0 {coil_peak}
vloadset loadset 0 {load_ua}

* front end
xdut coil_a coil_b vrect vdd18 vref data rst_n clk_carrier clk_bit 0 ratedcoil_frontend

* reference through its source impedance
vrefsource refsource 0 1.2
rref refsource vref 100k
cref vref 0 2p

* rail load, fading out below 0.2 V so it never drives the rail negative
bload vdd18 0 i = {load_ua*1u} * max(0, min(1, v(vdd18)/0.2))

* reset held through the settle, then the pattern 1101 with changes at mid-bit
vrstsource rstsource 0 pwl(0 0 {trelease} 0 {trelease+20n} 1.8)
rrst rstsource rst_n 1k
vdatasource datasource 0 pwl(0 1.8 {trelease+2.5*tbit} 1.8 {trelease+2.5*tbit+20n} 0
+ {trelease+3.5*tbit} 0 {trelease+3.5*tbit+20n} 1.8)
rdata datasource data 1k


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank constants of the coil model, with the front end's own conductance and
* current (about 13.3 uS, and 8.3 uA plus 1.13 times the rail load, at tt) for the
* first guess
let beta = 1e-3/(4.7e-3*52.36)
let alpha = sqrt(1/4.7)*0.5/52.36
let gtank = 13.3e-6
let runs = 0
let miss = 1
let target = 0
let aim = 0
let kc = 0
let klast = 0
let vpeak = 0
let vlast = 0
let knext = 0

* aim 0.6% outside the middle of the field range, so that the 0.5% tolerance
* never leaves a run inside the range's ends
op
let target = v(level)
let aim = target*(1 + 0.006*(2*(target gt 4.25) - 1))
let sink = 2*(8.3 + 1.13*v(loadset))*1e-6
let kc = (alpha - sqrt(alpha*alpha - 4*beta*aim*(aim*gtank + sink)))/(2*beta*aim)
alterparam kc = $&kc
reset

* run from zero field and pause after the settle; when the settled peak misses,
* correct the coupling and start again, else let the run go on
* The first correction refits the sink to the tank law at the measured peak,
* later ones are secant steps.
while miss > 0.005
  if runs > 4
    echo "error: coupling calibration did not converge"
    quit 1
  end
  let runs = runs + 1
  save v(coil_a) v(coil_b) v(reader) v(vrect) v(vdd18) v(clk_carrier) v(xdut.mod) v(rst_n) v(data)
  stop when time > 1.1m
  tran 100n 2.4m 0 100n
  let vab = v(coil_a) - v(coil_b)
  let vpeak = -1
  meas tran vpeak max vab from=1.0m to=1.1m > /dev/null
  if vpeak < 0
    echo "error: no coil peak found"
    quit 1
  end
  let miss = abs(vpeak/aim - 1)
  echo "calibration run $&runs: kc = $&kc, coil peak $&vpeak V"
  if miss > 0.005
    if runs > 1
      let knext = kc + (aim - vpeak)*(kc - klast)/(vpeak - vlast)
    else
      let sink = alpha*kc - vpeak*(gtank + beta*kc*kc)
      let knext = (alpha - sqrt(alpha*alpha - 4*beta*aim*(aim*gtank + sink)))/(2*beta*aim)
    end
    let klast = kc
    let vlast = vpeak
    let kc = min(max(knext, 0.5*kc), 2*kc)
    delete all
    alterparam kc = $&kc
    reset
  end
end
echo "coupling_k = $&kc"
delete all
resume

wrdata whole.dat v(coil_a) v(coil_b) v(reader) v(vrect) v(vdd18) v(clk_carrier) v(xdut.mod) v(rst_n) v(data)

* report the run's own processor time, for the simulation budget
rusage time
.endc
.end
