* matrix_da two-tone bench: third-order intermodulation at 2, 4 and 6 GHz, tones 4 MHz apart
* tone is the open-circuit amplitude of each tone, 20 mV for -30 dBm available from 50 ohm
.param centre=2e9 spacing=4e6 tone=0.02
vsupply supply 0 {vdd}
lsupply supply vdd 1e-09
xdut rfin rfout vdd 0 matrix_da
rsource source rfin 50
vlower source middle dc 0 sin(0 {tone} {centre - spacing/2})
vupper middle 0 dc 0 sin(0 {tone} {centre + spacing/2})
rload rfout 0 50
* at the default reltol the Newton error lands on the product bins, 4 dB over the converged 2 GHz product;
* trtol=1000 keeps every step at its maximum, so that linearize only copies the simulated points
.options reltol=1e-5 vntol=1e-8 trtol=1000
.control
set num_threads = 1
set numdgt = 10
set wr_singlescale
set wr_vecnames
save v(rfout) v(source)

* 500 ns from the operating point to settle, then two beat periods, 60 to 80 steps a period of the centre
tran 6.25p 1u 500n 6.25p
linearize v(rfout) v(source)
wrdata twotone_2g.txt v(rfout) v(source)
destroy all

alterparam centre=4e9
reset
tran 4p 1u 500n 4p
linearize v(rfout) v(source)
wrdata twotone_4g.txt v(rfout) v(source)
destroy all

alterparam centre=6e9
reset
tran 2.5p 1u 500n 2.5p
linearize v(rfout) v(source)
wrdata twotone_6g.txt v(rfout) v(source)
.endc
.end
