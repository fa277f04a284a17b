magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1116 -1112 1116 1112
<< nwell >>
rect -116 -112 116 112
<< hvpmos >>
rect -20 -50 20 50
<< hvpdiff >>
rect -54 43 -20 50
rect -54 -43 -47 43
rect -31 -43 -20 43
rect -54 -50 -20 -43
rect 20 43 54 50
rect 20 -43 31 43
rect 47 -43 54 43
rect 20 -50 54 -43
<< hvpdiffc >>
rect -47 -43 -31 43
rect 31 -43 47 43
<< poly >>
rect -20 50 20 68
rect -20 -68 20 -50
<< metal1 >>
rect -52 -43 -47 43
rect -31 -43 -26 43
rect 26 -43 31 43
rect 47 -43 52 43
<< labels >>
rlabel hvpdiffc -39 0 -39 0 0 D
port 1 nsew
rlabel hvpdiffc 39 0 39 0 0 S
port 2 nsew
<< properties >>
string gencell sg13_hv_pmos
string library sg13g2
string parameters w 1.0 l 0.4 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 0 botc 0 poverlap 0 doverlap 1 lmin 0.4 wmin 0.15 class mosfet compatible {sg13_lv_pmos sg13_hv_pmos} full_metal 1 conn_gates 0 gate_ring 0 ccols 1 viasrc 0 viadrn 0 viagate 0 viagb 0 viagr 0 viagl 0 viagt 0 doports 1
<< end >>
