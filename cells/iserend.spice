* iserend receiver driver
.subckt iserend iin ienv ibias vc outp outn tpin sel0 sel1 sel2 sel3 vdd vss
XQP ienv ibias vs iqui iretp iretn iqui_t iret_t igain_t vdd vss qprocessor
XSP iin iqui ip in ibias vs vdd vss phase_splitter
XPA ip in vc vs op on ibias vdd vss preamp
XOS op on iretp iretn ibias outp outn vcm vdd vss output_stage
XTM iqui_t iret_t igain_t vcm sel0 sel1 sel2 sel3 tpin vdd vss test_mux

* wire estimates between blocks
CWQ iqui vss 30f
CWP ip vss 30f
CWN in vss 30f
CWOP op vss 50f
CWON on vss 50f
CWB ibias vss 100f
CWS vs vss 50f
.ends
