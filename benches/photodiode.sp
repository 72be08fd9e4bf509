photodiode model into 50 ohm
xpd cathode 0 0 light photodiode
iphoto 0 light dc 0 ac 1
rload cathode 0 50 noisy=0

.control
set num_threads=1
ac dec 400 100meg 100g
let response = mag(v(cathode))
let reference = response[0]
let corner = reference / sqrt(2)
meas ac corner_hz when response=corner fall=1
let bw_ghz = corner_hz / 1e9
echo "bw_ghz = $&bw_ghz"
.endc
.end
