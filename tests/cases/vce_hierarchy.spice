* two levels with a port, an inner net and a continuation line
.subckt pair vcc tail in_p in_n out_p out_n
XQ1 out_n in_p tail gnd npn13G2 Nx=1
XQ2 out_p in_n
+ tail gnd npn13G2 Nx=1
XR1 vcc out_n gnd rppd w=1e-6 l=4e-6 m=1 b=0
.ends
.subckt top vcc gnd a b y z
x1 vcc mid a b y z pair
XQ3 mid bias gnd gnd npn13G2 Nx=2
.ends
