* small_half with the width of SW3 as an expression
.subckt gc6_half MD D3 G SWB1 SWB2 SWB3 SWB4 VBP VDD VSS
XMIB1 S VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=10
XM3 D3 G S S sg13_lv_pmos w=8u l=0.5u ng=2 m=8
XSW1 MD SWB1 S S sg13_lv_pmos w=10u l=0.13u ng=2
XSW2 MD SWB2 T2 T2 sg13_lv_pmos w=5u l=0.13u ng=2
XSW3 MD SWB3 T3 T3 sg13_lv_pmos w={wsel} l=0.13u ng=2
XSW4 MD SWB4 T4 T4 sg13_lv_pmos w=5u l=0.13u ng=2
XBY2 S SWB2 T2 S sg13_lv_pmos w=10u l=0.13u ng=2
XBY3 S SWB3 T3 S sg13_lv_pmos w=10u l=0.13u ng=2
XBY4 S SWB4 T4 S sg13_lv_pmos w=10u l=0.13u ng=2 m=4
RS2 S T2 100
RS3 T2 T3 100
RS4 T3 T4 100
.ends gc6_half
