model OTA with round parameters: gm 100 uS at the reference tail, one pole at 20 MHz, vlin 50 mV
.model ota_round ota_ls_model itail_ref=20u vtail_ref=0.5 vtail_slope=0.05 gm_ref=100u gm_exp=1
+ vlin_ref=0.05 fp_ref=20Meg fd_ref=1Meg fz_ref=1Meg go_ref=1u vout_min=0.1 vout_max=1.1

Vdd vdd 0 1.2
Vtail ntail 0 0.5
Vinp inp 0 dc 0.6 ac 0.5
Vinn inn 0 dc 0.6 ac 0.5 180
Vout out 0 dc 0.6
N1 vdd 0 inp inn out ntail ota_round

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
wrdata ota_gm_low i(vout)
ac lin 1 20Meg 20Meg
wrdata ota_gm_pole i(vout)
alter vtail dc = 0.534657
ac lin 1 1k 1k
wrdata ota_gm_double i(vout)
alter vtail dc = 0.5
alter vinn dc = 0.6
dc vinp 0.58 0.62 0.001
wrdata ota_dc i(vout)
.endc
.end
