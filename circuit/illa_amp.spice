* ILLA amplifier

.subckt illa_amp vdd vss inp inn outp outn vcm sel0 sel6 sel12
xbias vdd vss ibias_ota vbp illa_bias
xota vdd vss in_p in_n outp outn ibias_ota vbp vcmfb vbc vbn illa_ota
xcmfb vdd vss outp outn vcm ibias_ota vbp vbc vbn vcmfb illa_cmfb
xnet vdd vss inp inn outp outn in_p in_n sel0 sel6 sel12 illa_network
.ends illa_amp
