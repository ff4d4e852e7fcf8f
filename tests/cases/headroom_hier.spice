* small schematic core with two mixer cells, for tests/test_headroom.py
.subckt lawmix_core rf_1 rf_2 lo_1p lo_1n lo_2p lo_2n if_1p if_1n if_2p if_2n vdd vss
xcell1 rf_1 lo_1p lo_1n if_1p if_1n vss mixer_cell
xcell2 rf_2 lo_2p lo_2n if_2p if_2n vss mixer_cell
XCw_rf_1 rf_1 vss cparasitic C=10f
XRt_if vdd if_1p vss rppd w=10e-6 l=1.655e-6 b=0
.ends

.subckt mixer_cell rf lop lon ifp ifn vss
*.PININFO rf:I lop:I lon:I ifp:B ifn:B vss:B
XM2 ifp lop tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3 ifn lon tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1 tail rf vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XC1 tail vss cparasitic C=6f
.ends
