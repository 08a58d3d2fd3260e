* biquad_core with its four OTAs as the fitted ota_ls model
* The tail diode stays on transistors. ota_ls_fit, c1_model and c2_model come from the model bench:
* the capacitances are the extracted core's at vx and vo, less the OTAs' own.
.subckt biquad_core_model vdd vss vin vref vo itune
Xdiode itune vss tail_diode
NOTA1 vdd vss vin vo vx itune ota_ls_fit
NOTA2 vdd vss vin vo vx itune ota_ls_fit
NOTA3 vdd vss vx vref vo itune ota_ls_fit
NOTA4 vdd vss vref vx vx itune ota_ls_fit
C1 vx vss {c1_model}
C2 vo vss {c2_model}
.ends biquad_core_model
