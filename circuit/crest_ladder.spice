* crest-ladder: three-stage pseudo-adiabatic actuator driver
.subckt crest_ladder VDD VSS OUT IBIAS SER1 SER2 SER3 PAR1 PAR2 PAR3 DIS PD
Xstage1 VSS VDD VN2 VP2 VDD SER1 PAR1 VBN VDD VSS stage
Xstage2 VN2 VP2 VN3 VP3 VDD SER2 PAR2 VBN VDD VSS stage
* stage 3 cascodes ride on VP2 so no shifter device sees more than 2 VDD
Xstage3 VN3 VP3 OUT VP3 VP2 SER3 PAR3 VBN VDD VSS stage
Xdis OUT DIS VP2 VSS discharge_switch
Xbias IBIAS PD VBN VDD VSS bias_mirror
Xwires VN2 VP2 VN3 VP3 OUT VSS wire_loads
.ends
