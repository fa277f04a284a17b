magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2113 -2136 2113 2136
<< hvnmos >>
rect -45 -100 45 100
<< hvndiff >>
rect -113 86 -45 100
rect -113 -86 -99 86
rect -67 -86 -45 86
rect -113 -100 -45 -86
rect 45 86 113 100
rect 45 -86 67 86
rect 99 -86 113 86
rect 45 -100 113 -86
<< hvndiffc >>
rect -99 -86 -67 86
rect 67 -86 99 86
<< poly >>
rect -45 100 45 136
rect -45 -136 45 -100
<< metal1 >>
rect -109 -86 -99 86
rect -67 -86 -57 86
rect 57 -86 67 86
rect 99 -86 109 86
<< labels >>
rlabel hvndiffc -83 0 -83 0 0 D
port 1 nsew
rlabel hvndiffc 83 0 83 0 0 S
port 2 nsew
<< properties >>
string gencell sg13_hv_nmos
string library sg13g2
string parameters w 1.0 l 0.45 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15 class mosfet compatible {sg13_lv_nmos sg13_hv_nmos} full_metal 1 conn_gates 0 gate_ring 0 doports 1 viasrc 0 viadrn 0 viagate 0 ccols 1 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
