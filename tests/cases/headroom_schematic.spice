** small mixer cell schematic, for tests/test_headroom.py
.subckt mixer_cell rf lop lon ifp ifn vss
*.PININFO rf:I lop:I lon:I ifp:B ifn:B vss:B
XM2 ifp lop tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3 ifn lon tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1 tail rf vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XC1 tail vss cparasitic C=6f
.ends
