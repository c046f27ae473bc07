* one spiral of the gate line's ends with a capacitor at each end, for the hand check of the line bench's delay
.subckt section rfin rfout vss
xspiral rfin rfout vss inductor2 w=8e-6 s=2.1e-6 d=96.98e-6 nr_r=2
cin rfin vss 130f
cout rfout vss 130f
.ends section
