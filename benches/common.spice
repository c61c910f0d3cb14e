* Supplies, bias, clock and control drivers shared by the plain benches

* CLOCK
* 10 MHz with 1 ns edges; the comparator only runs while CAL is high.
vck ck_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

.include drivers.spice
