regulator rail at both ends of vrect and both loads

.param vin=2.0 load=0

* supplies and bias
vrect vrect 0 {vin}
vsource vref_source 0 1.2
rsource vref_source vref 100k
cvref vref 0 2p
ibias vrect ibias 0.5u

x1 vrect vref vdd18 vdd18 ibias 0 regulator

* bench load, then the tag logic as 0.1 uA and 2 pF
iload vdd18 0 {load*1u}
ilogic vdd18 0 0.1u
clogic vdd18 0 2p

.control
set num_threads=1
save v(vdd18)

foreach supply 2.0 5.0
  foreach sink 0 20
    echo "reg_dc: vrect $supply V, load $sink uA"
    alterparam vin=$supply
    alterparam load=$sink
    reset
    op
    let rail = v(vdd18)
    echo "rail_v = $&rail"
  end
end
.endc

.end
