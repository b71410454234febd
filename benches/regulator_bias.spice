* Bias reference for the regulator testbenches

* bias reference and its other consumers
xbias vrect 0 ibias_reg ibias_clk ibias_rect bias_reference
xclk ibias_clk ibias_clk 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xrect ibias_rect ibias_rect 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
vprobe ibias_reg ibias 0

* Place the bias core near its running point, because the zero-current state is also a solution.
* Start the regulator released, as after start-up, because its detector holds the pass device
* off below about 2.1 V on a rising vrect.
.nodeset v(xbias.gate_p)={vin-1.3} v(xbias.gate_n)=0.95 v(x1.hold)=0 v(x1.run)={vin}
