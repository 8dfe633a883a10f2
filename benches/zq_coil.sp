* zq_coil bench

* Drive p against n
* The AC current source is the meter here, and ct floats as it does on the centre-tap current source.
Xcoil p n ct 0 zq_coil
Iac n p dc 0 ac 1
Rdcp p 0 1g
Rdcn n 0 1g
Rdct ct 0 1g

.control
ac lin 201 4e9 6e9
echo "progress: AC sweep done"

* Measure L and Q at 5 GHz
let zdiff = v(p) - v(n)
let lnh = imag(zdiff) / (2 * pi * frequency) * 1e9
let qcoil = imag(zdiff) / real(zdiff)
meas ac coil_l_nh find lnh at=5e9
meas ac coil_q find qcoil at=5e9
quit
.endc
.end
