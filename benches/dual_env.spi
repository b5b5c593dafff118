* ILLA dual bench surroundings

* common-mode reference, shared by both channels
vcm vcm_src 0 0.7
rcm vcm_src vcm 1k

* sensor stage of channel A, 0.7 V common mode through 200 ohm a side
vspa spa 0 dc 0.7 ac {acmag_a/2}
vsna sna 0 dc 0.7 ac {acmag_a/2} 180
rspa spa inp_a 200
rsna sna inn_a 200

* sensor stage of channel B
vspb spb 0 dc 0.7 ac {acmag_b/2}
vsnb snb 0 dc 0.7 ac {acmag_b/2} 180
rspb spb inp_b 200
rsnb snb inn_b 200

* ADC inputs
cla1 outp_a 0 2p
cla2 outn_a 0 2p
clb1 outp_b 0 2p
clb2 outn_b 0 2p
