* Supplies, bias, clock and control drivers shared by the plain benches

* COMPARATOR CLOCK
* The logic runs the comparator's clock only while CAL is high, so it rests low here.
vck ck_in 0 0

.include drivers.spice
