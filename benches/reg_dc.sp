regulator rail at both ends of vrect and both loads

.param vin=2.0 load=0

* supplies
vrect vrect 0 {vin}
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
    echo "reg_dc: vrect $supply V, load $sink uA"
    alterparam vin=$supply
    alterparam load=$sink
    reset

    * check that the bias has started and the regulator is released
    op
    let bias = i(vprobe)
    let released = v(x1.run)/v(vrect)
    if abs(bias) < 50n
      echo "reg_dc: bias reference did not start"
      quit 1
    end
    if released < 0.5
      echo "reg_dc: regulator held at vrect $supply V"
      quit 1
    end
    echo "reg_dc: bias $&bias A"

    let rail = v(vdd18)
    echo "rail_v = $&rail"
  end
end
.endc

.end
