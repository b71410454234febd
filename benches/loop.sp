regulator loop gain, Tian's method
* The probe is the 0 V source vloop between the rail and the divider's sense
* pin. Run 1 drives it with 1 V, run 2 injects 1 A into the rail.

.param vin=2.0 load=0

* supplies
vrect vrect 0 {vin}
vsource vref_source 0 1.2
rsource vref_source vref 100k
cvref vref 0 2p

.include benches/regulator_bias.spice

x1 vrect vref vdd18 sense ibias 0 regulator
vloop sense vdd18 dc 0 ac 0

* bench load, then the tag logic as 0.1 uA and 2 pF
iload vdd18 0 {load*1u}
ilogic vdd18 0 0.1u
clogic vdd18 0 2p

* current half of the probe
iprobe 0 vdd18 dc 0 ac 0

.control
set num_threads=1
save v(vdd18) v(vrect) v(x1.run) i(vprobe) i(vloop)

foreach supply 2.0 5.0
  foreach sink 0 20
    echo "loop: vrect $supply V, load $sink uA"
    alterparam vin=$supply
    alterparam load=$sink
    reset

    * check that the bias has started and the regulator is released
    op
    let bias = i(vprobe)
    let released = v(x1.run)/v(vrect)
    if abs(bias) < 50n
      echo "loop: bias reference did not start"
      quit 1
    end
    if released < 0.5
      echo "loop: regulator held at vrect $supply V"
      quit 1
    end
    echo "loop: bias $&bias A"

    * run 1, voltage injection
    alter vloop acmag=1
    alter iprobe acmag=0
    ac dec 40 1 1g
    set voltage_run = $curplot

    * run 2, current injection
    alter vloop acmag=0
    alter iprobe acmag=1
    ac dec 40 1 1g

    * combine the runs into the loop gain
    let v1 = {$voltage_run}.v(vdd18)
    let i1 = -{$voltage_run}.i(vloop)
    let v2 = v(vdd18)
    let i2 = -i(vloop)
    let cross = 2*(v1*i2 - i1*v2) - v1 + i2
    let loop_gain = -1/(1 - 1/cross)
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)

    * find crossover and phase crossing, sentinels mark a failed measure
    let unity_hz = -1
    let phase_hz = -1
    meas ac unity_hz when loop_db=0 fall=1
    meas ac phase_hz when loop_deg=-180 cross=1
    if unity_hz > 0
      meas ac unity_deg find loop_deg at=unity_hz
      let phase_margin = 180 + unity_deg
      echo "phase_margin_deg = $&phase_margin"
    else
      echo "loop: no unity crossing found"
    end
    if phase_hz > 0
      meas ac phase_db find loop_db at=phase_hz
      let gain_margin = -phase_db
      echo "gain_margin_db = $&gain_margin"
    else
      echo "loop: no -180 degree crossing found"
    end
    alter iprobe acmag=0
  end
end
.endc

.end
