SEIRO comparator offset and hysteresis for the model, slow ramps up and down
.include ../ip/comparator.spice

.param vcm={vdd/2}
.param span=5m
.param tclk=200n
.param clocks=100

vdvdd dvdd 0 {vdd}

* clock p1b, low during phi1, so each decision falls at 90 ns of its clock
vclk clks 0 pulse(0 {vdd} 90n 1n 1n 109n {tclk})
rclk clks clk 50

* The input rises from -span to +span over the first 100 clocks and falls back over the next 100.
* A 1 kohm source and 20 fF per side stand in for the second integrator's output.
vinp inps 0 pwl(0 {vcm-span/2} {clocks*tclk} {vcm+span/2} {2*clocks*tclk} {vcm-span/2})
vinn inns 0 pwl(0 {vcm+span/2} {clocks*tclk} {vcm-span/2} {2*clocks*tclk} {vcm+span/2})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 20f
cinn inn 0 20f

xcmp inp inn clk y yb dvdd 0 comparator

* swdrv input gates on y
cly y 0 35f
clyb yb 0 5f

.control
save v(y) v(inps) v(inns)
tran 0.05n 40u 0 0.5n
write comparator.raw v(y) v(inps) v(inns)
.endc
.end
