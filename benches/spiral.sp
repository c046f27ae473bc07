* spiral_test: single-ended inductance and quality factor, m and vss grounded

iin 0 p dc 0 ac 1
vm m 0 0
xdut p m 0 spiral_test

.control
ac lin 1 1e9 1e9
let l_1g_nh = imag(v(p)) / (2 * pi * 1e9) * 1e9
let q_1g = imag(v(p)) / real(v(p))
print l_1g_nh q_1g
ac lin 1 4e9 4e9
let l_4g_nh = imag(v(p)) / (2 * pi * 4e9) * 1e9
let q_4g = imag(v(p)) / real(v(p))
print l_4g_nh q_4g
ac lin 1 8e9 8e9
let l_8g_nh = imag(v(p)) / (2 * pi * 8e9) * 1e9
let q_8g = imag(v(p)) / real(v(p))
print l_8g_nh q_8g
.endc
.end
