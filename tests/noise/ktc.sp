* kT/C through .noise
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1p
.temp 27
.control
noise v(b) V1 dec 20 1k 1000g
setplot noise2
let expected = sqrt(1.380649e-23*300.15/1e-12)
let ratio = onoise_total/expected
echo "ktc_ratio = $&ratio"
quit
.endc
.end
