regulator rejection from vrect to the rail

.param vin=2.0 load=0

* supplies
vrect vrect 0 {vin} ac 1
vsource vref_source 0 1.2
rsource vref_source vref 100k
cvref vref 0 2p

* bias reference and its other consumers
xbias vrect 0 ibias_reg ibias_clk ibias_rect bias_reference
xclk ibias_clk ibias_clk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xrect ibias_rect ibias_rect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
vprobe ibias_reg ibias 0

x1 vrect vref vdd18 vdd18 ibias 0 regulator

* bench load, then the tag logic as 0.1 uA and 2 pF
iload vdd18 0 {load*1u}
ilogic vdd18 0 0.1u
clogic vdd18 0 2p

* Place the bias core near its running point, because the zero-current state is also a solution.
* Start the regulator released, as after start-up, because its detector holds the pass device
* off below about 2.1 V on a rising vrect.
.nodeset v(xbias.gate_p)={vin-1.3} v(xbias.gate_n)=0.95 v(x1.hold)=0 v(x1.run)={vin}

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
