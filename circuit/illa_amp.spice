* ILLA amplifier

.subckt illa_amp vdd vss inp inn outp outn vcm sel0 sel6 sel12
xbias vdd vss ibias_ota vbp illa_bias
xota vdd vss in_p in_n outp outn ibias_ota vbp vcmfb vbc vbn illa_ota
xcmfb vdd vss outp outn vcm ibias_ota vbp vbc vbn vcmfb illa_cmfb
xnet vdd vss inp inn outp outn in_p in_n sel0 sel6 sel12 illa_network

* top-level wiring of the drawn top cell, from doc/runs/top_wiring.txt (make top-wiring)
* The blocks are extracted apart, so their risers are loaded here. The selects, inputs and vcm
* have no top-level wire in the top cell.
XCW1 in_p vss cparasitic c=5f
XCW2 in_n vss cparasitic c=5f
XCW3 outp vss cparasitic c=29f
XCW4 outn vss cparasitic c=28.5f
XCW5 ibias_ota vss cparasitic c=16.5f
XCW6 vbp vss cparasitic c=15.5f
XCW7 vbn vss cparasitic c=10.5f
XCW8 vbc vss cparasitic c=9f
XCW9 vcmfb vss cparasitic c=9.5f
.ends illa_amp
