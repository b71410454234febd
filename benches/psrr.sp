regulator rejection from vrect to the rail

.param vin=2.0 load=0

* supplies
vrect vrect 0 {vin} ac 1
vsource vref_source 0 1.2
rsource vref_source vref 100k
cvref vref 0 2p

.include benches/regulator_bias.spice

x1 vrect vref vdd18 vdd18 ibias 0 regulator

* bench load, then the tag logic as 0.1 uA and 2 pF
iload vdd18 0 {load*1u}
ilogic vdd18 0 0.1u
clogic vdd18 0 2p

.control
set num_threads=1
save v(vdd18) v(vrect) v(x1.run) i(vprobe)

foreach supply 2.0 5.0
  foreach sink 0 20
    echo "psrr: vrect $supply V, load $sink uA"
    alterparam vin=$supply
    alterparam load=$sink
    reset

    * check that the bias has started and the regulator is released
    op
    let bias = i(vprobe)
    let released = v(x1.run)/v(vrect)
    if abs(bias) < 50n
      echo "psrr: bias reference did not start"
      quit 1
    end
    if released < 0.5
      echo "psrr: regulator held at vrect $supply V"
      quit 1
    end
    echo "psrr: bias $&bias A"

    ac dec 40 100 10meg
    let rejection = -db(v(vdd18))

    * read both frequencies, sentinels mark a failed measure
    let carrier_db = -1000
    let modulation_db = -1000
    meas ac carrier_db find rejection at=250k
    meas ac modulation_db find rejection at=3k
    if carrier_db > -1000
      echo "rejection_db = $&carrier_db"
    else
      echo "psrr: no value at 250 kHz"
      quit 1
    end
    if modulation_db > -1000
      echo "rejection_3k_db = $&modulation_db"
    else
      echo "psrr: no value at 3 kHz"
      quit 1
    end
  end
end
.endc

.end
