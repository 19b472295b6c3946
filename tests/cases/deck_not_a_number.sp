RC step whose printed figure is not a number
vstep in 0 pulse(0 {vdd} 100p 10p 10p 1n 2n)
rseries in out 1k
cload out 0 100f

.tran 1p 1n

.control
run
meas tran peak max v(out)
let overflow = peak * 1e308 * 1e308
let spread = overflow - overflow
print spread
.endc
.end
