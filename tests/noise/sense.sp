* current noise through a noiseless sense resistor
V1 in 0 dc 0.5 ac 1
R1 x in 10k
Rsense x xs 1 noisy=0
Vx xs 0 0
.temp 27
.control
noise v(x) V1 dec 10 1meg 10g
setplot noise1
let expected = sqrt(4*1.380649e-23*300.15/10e3)
let ratio = onoise_spectrum[20]/expected
echo "sense_ratio = $&ratio"
quit
.endc
.end
