* tvc_logic: START sets S while P is clear, STOP sets P, RST clears both and the power-up latch
.subckt tvc_logic AVDD AVSS START STOP RST RESET GDUMP GRAMP HOLD HOLDB
* arming; P's clear trails S's, so RST never passes through the ramping state
xarm AVDD AVSS RST DA DAB logic_arm
xrns AVDD AVSS RST DA RNS logic_nor2
xr1 AVDD AVSS RST R1 logic_inv
xr2 AVDD AVSS R1 R2 logic_inv
xr3 AVDD AVSS R2 RNP logic_inv

* state
xds AVDD AVSS PD SB DS logic_nand2
xfs AVDD AVSS DS START RNS AVDD S SB logic_dff
xfp AVDD AVSS AVDD STOP RNP DAB P PB logic_dff

* ramp switch and clamp delays
xpd AVDD AVSS PB PB PD logic_nand2
xph1 AVDD AVSS PD PH1 logic_inv
xph2 AVDD AVSS PH1 PH logic_inv

* decode
xgd AVDD AVSS S PB GD logic_nand2
xrs AVDD AVSS SB RS logic_inv
xgr AVDD AVSS S PD GR logic_nand2
xgh AVDD AVSS S PH HOLDB logic_nand2

* drivers
xod1 AVDD AVSS GD GDUMP logic_inv
xod2 AVDD AVSS GD GDUMP logic_inv
xod3 AVDD AVSS GD GDUMP logic_inv
xor1 AVDD AVSS RS RESET logic_inv
xor2 AVDD AVSS RS RESET logic_inv
xor3 AVDD AVSS RS RESET logic_inv
xog1 AVDD AVSS GR GRAMP logic_inv
xog2 AVDD AVSS GR GRAMP logic_inv
xog3 AVDD AVSS GR GRAMP logic_inv
xoh AVDD AVSS HOLDB HOLD logic_inv
.ends
