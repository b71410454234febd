* ratedcoil_frontend top level

* Blocks fed from the rectified node
.subckt ratedcoil_core coil_a coil_b vrect vdd18 vref mod clk_carrier ibias_rect vss
xbias vrect vss ibias_reg ibias_clk ibias_rect bias_reference
xregulator vrect vref vdd18 vdd18 ibias_reg vss regulator
xclock coil_a coil_b vrect vdd18 ibias_clk clk_carrier vss clock_comparator
xmodulator coil_a coil_b vrect mod vss modulator
.ends ratedcoil_core

* Analog front end
.subckt ratedcoil_analog coil_a coil_b vrect vdd18 vref mod clk_carrier vss
xrectifier coil_a coil_b vrect ibias_rect vss rectifier
xcore coil_a coil_b vrect vdd18 vref mod clk_carrier ibias_rect vss ratedcoil_core
.ends ratedcoil_analog

* Front end with the tag logic on the rail
.subckt ratedcoil_frontend coil_a coil_b vrect vdd18 vref data rst_n clk_carrier clk_bit vss
xanalog coil_a coil_b vrect vdd18 vref mod clk_carrier vss ratedcoil_analog
xlogic clk_carrier rst_n data mod clk_bit vdd18 vss tag_logic
.ends ratedcoil_frontend
