ILLA 12 dB string ratio of the feedback network
vdd vdd 0 {vdd}

* 12 dB switches closed, the others open
vs0 sel0 0 0
vs6 sel6 0 0
vs12 sel12 0 {vdd}

* 0.1 V across each string about 0.7 V, the 200 ohm source in series at the input end
vsp sp 0 0.75
rsp sp inp 200
von out_n 0 0.65
vsn sn 0 0.75
rsn sn inn 200
vop out_p 0 0.65
xnet vdd 0 inp inn out_p out_n in_p in_n sel0 sel6 sel12 illa_network

.control
* each string's tap is read through its closed switch, which carries no current
op
let ratio_p = (v(in_p)-v(out_n))/(v(sp)-v(in_p))
let ratio_n = (v(in_n)-v(out_p))/(v(sn)-v(in_n))
let db_p = 20*log10(ratio_p)
let db_n = 20*log10(ratio_n)
echo "ratio12_db = $&db_p"
echo "ratio12_db = $&db_n"
.endc
.end
