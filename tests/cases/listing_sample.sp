* listing sample: two instances of a cell with one nmos and one pmos, and a top-level nmos
* (the tests put the kit's .lib line here, from PDK_ROOT)

.subckt inv vdd vss in out
XM1 mid in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u
R1 mid out 100
.ends inv

vdd vdd 0 1.2
vin a 0 pulse(0 1.2 1n 100p 100p 2n 4n)
xa vdd 0 a b inv
xb vdd 0 b c inv
XM3 c c 0 0 sg13_lv_nmos w=0.5u l=0.13u

.control
listing expand > listing.txt
save nointernals
set filetype=binary
tran 10p 3n
write stress.raw v(a) v(b) v(c) v(vdd) xa.mid v(xb.mid)
.endc
.end
