* lawmix analog top level: core, line spirals, LO bias and comparator
.subckt lawmix_analog vdd vss rf_in lo_p lo_n if_p if_n iref clk cmp code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 chop step_on

xcore vdd iref rf_in lo_p lo_n vlocm vcas code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0
+ chop step_on rf_a rf_1 rf_2 rf_b lo_ap lo_an lo_1p lo_1n lo_2p lo_2n lo_bp lo_bn
+ if_ap if_an if_1p if_1n if_2p if_2n if_p if_n sense_p sense_n vss lawmix_core

* RF line
xlrf_a rf_a rf_1 spiral l=0.53n
xlrf_12 rf_1 rf_2 spiral l=1.06n
xlrf_b rf_2 rf_b spiral l=0.53n

* LO line
xllo_ap lo_ap lo_1p spiral l=0.53n
xllo_12p lo_1p lo_2p spiral l=1.06n
xllo_bp lo_2p lo_bp spiral l=0.53n
xllo_an lo_an lo_1n spiral l=0.53n
xllo_12n lo_1n lo_2n spiral l=1.06n
xllo_bn lo_2n lo_bn spiral l=0.53n

* IF line, output at the far end
xlif_ap if_ap if_1p spiral l=0.53n
xlif_12p if_1p if_2p spiral l=1.06n
xlif_p if_2p if_p spiral l=0.53n
xlif_an if_an if_1n spiral l=0.53n
xlif_12n if_1n if_2n spiral l=1.06n
xlif_n if_2n if_n spiral l=0.53n

* LO common mode and cascode tap
xlobias vdd vlocm vcas vss lo_bias

* comparator on the replica outputs
xcmp vdd sense_p sense_n clk cmp vss strongarm

* routes between blocks
xcw_vlocm vlocm vss cparasitic C=20f
xcw_vcas vcas vss cparasitic C=20f
xcw_sense_p sense_p vss cparasitic C=15f
xcw_sense_n sense_n vss cparasitic C=15f
xcw_clk clk vss cparasitic C=10f
xcw_cmp cmp vss cparasitic C=10f
.ends lawmix_analog
