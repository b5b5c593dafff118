* ILLA bench surroundings

* common-mode reference
vcm vcm_src 0 0.7
rcm vcm_src vcm 1k

* sensor stage, 0.7 V common mode through 200 ohm a side, amp is the differential peak
vsp sp 0 dc 0.7 ac {acmag/2} sin(0.7 {amp/2} {freq})
vsn sn 0 dc 0.7 ac {acmag/2} 180 sin(0.7 {-amp/2} {freq})
rsp sp inp 200
rsn sn inn 200

* ADC inputs
cl1 outp 0 2p
cl2 outn 0 2p
