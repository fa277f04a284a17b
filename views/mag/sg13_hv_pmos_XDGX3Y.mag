magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1116 -1162 1116 1162
<< nwell >>
rect -116 -162 116 162
<< hvpmos >>
rect -20 -100 20 100
<< hvpdiff >>
rect -54 93 -20 100
rect -54 -93 -47 93
rect -31 -93 -20 93
rect -54 -100 -20 -93
rect 20 93 54 100
rect 20 -93 31 93
rect 47 -93 54 93
rect 20 -100 54 -93
<< hvpdiffc >>
rect -47 -93 -31 93
rect 31 -93 47 93
<< poly >>
rect -20 100 20 118
rect -20 -118 20 -100
<< metal1 >>
rect -52 -93 -47 93
rect -31 -93 -26 93
rect 26 -93 31 93
rect 47 -93 52 93
<< labels >>
rlabel hvpdiffc -39 0 -39 0 0 D
port 1 nsew
rlabel hvpdiffc 39 0 39 0 0 S
port 2 nsew
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 2.0 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
