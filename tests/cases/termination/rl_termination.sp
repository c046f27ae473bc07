* gate-line RL termination of kit parts, impedance at 1, 4 and 8 GHz
* R1 rppd w 2 um l 1.66 um, L1 inductor2 w 8 um d 134 um one turn without its shunt capacitance,
* R2 rppd w 4 um l 1.085 um, block cap_cmim 116 um x 116 um; models come from the test's header
vt t 0 dc 0 ac 1
xr1 t m vss rppd w=2e-6 l=1.66e-6 b=0 m=1
xl1 t m vss inductor2 w=8e-6 s=2.1e-6 d=134e-6 nr_r=1 cshunt=0
xr2 m b vss rppd w=4e-6 l=1.085e-6 b=0 m=1
xc1 b vss cap_cmim w=116e-6 l=116e-6 m=1

* the same parts alone, to read the values that the analysis takes
va ra 0 dc 1 ac 0
xr3 ra vss vss rppd w=2e-6 l=1.66e-6 b=0 m=1
vb rb 0 dc 1 ac 0
xr4 rb vss vss rppd w=4e-6 l=1.085e-6 b=0 m=1
vc cb 0 dc 0 ac 1
xc2 cb vss cap_cmim w=116e-6 l=116e-6 m=1

vss vss 0 dc 0

.control
op
let r1 = -1 / i(va)
let r2 = -1 / i(vb)
print r1 r2
ac lin 1 100meg 100meg
let c_block = imag(-i(vc)) / (2 * pi * 1e8)
print c_block
ac lin 1 1g 1g
let z = 1 / (-i(vt))
let r_1g = real(z)
let x_1g = imag(z)
print r_1g x_1g
ac lin 1 4g 4g
let z = 1 / (-i(vt))
let r_4g = real(z)
let x_4g = imag(z)
print r_4g x_4g
ac lin 1 8g 8g
let z = 1 / (-i(vt))
let r_8g = real(z)
let x_8g = imag(z)
print r_8g x_8g
.endc
.end
