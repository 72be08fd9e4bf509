TIA operating point at the mean photocurrent, for the current of every wiring resistor
vvcc VCC 0 {vdd}
xdut INP INN OUTP OUTN VCC 0 tia
cload_p OUTP 0 50f
cload_n OUTN 0 50f

xpd INP anode_p well_p light photodiode noise=0
xdummy INN anode_n well_n photodiode_dummy
iphoto 0 light dc {photocurrent}

* the photodiode's anode and deep n-well are held at the cathode's DC, so its small-signal
* resistors carry no DC
rhold_p INP hold_p 1e9 noisy=0
chold_p hold_p 0 1
eanode_p anode_p 0 hold_p 0 1
ewell_p well_p 0 hold_p 0 1
rhold_n INN hold_n 1e9 noisy=0
chold_n hold_n 0 1
eanode_n anode_n 0 hold_n 0 1
ewell_n well_n 0 hold_n 0 1

.control
set num_threads=1
set filetype=ascii

* reached by a sweep from zero, as in the op bench, and read at its last point
let mean = @iphoto[dc]
set mean = "$&mean"
let step = mean / 20
set step = "$&step"
dc iphoto 0 $mean $step
write current_density.raw
.endc
.end
