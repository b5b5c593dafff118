* ILLA dual tone surroundings

* common-mode reference, shared by both channels
vcm vcm_src 0 0.7
rcm vcm_src vcm 1k

* sensor stage of each channel, 0.7 V common mode through 200 ohm a side, amp is the differential peak
vspa spa 0 dc 0.7 sin(0.7 {amp_a/2} {freq})
vsna sna 0 dc 0.7 sin(0.7 {-amp_a/2} {freq})
rspa spa inp_a 200
rsna sna inn_a 200
vspb spb 0 dc 0.7 sin(0.7 {amp_b/2} {freq})
vsnb snb 0 dc 0.7 sin(0.7 {-amp_b/2} {freq})
rspb spb inp_b 200
rsnb snb inn_b 200

* ADC inputs
cla1 outp_a 0 2p
cla2 outn_a 0 2p
clb1 outp_b 0 2p
clb2 outn_b 0 2p
