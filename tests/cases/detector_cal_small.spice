* Detector curve for the tests: amplitude = 10 mV * sqrt(dv / 1 mV) at -40 C, sqrt(2 dv) at 85 C
.param detcal_count = 6
.param detcal_temp_01 = -40 detcal_dv_mv_01 = 1 detcal_amp_mv_01 = 10.00
.param detcal_temp_02 = -40 detcal_dv_mv_02 = 4 detcal_amp_mv_02 = 20.00
.param detcal_temp_03 = -40 detcal_dv_mv_03 = 16 detcal_amp_mv_03 = 40.00
.param detcal_temp_04 = 85 detcal_dv_mv_04 = 0.5 detcal_amp_mv_04 = 10.00
.param detcal_temp_05 = 85 detcal_dv_mv_05 = 2 detcal_amp_mv_05 = 20.00
.param detcal_temp_06 = 85 detcal_dv_mv_06 = 8 detcal_amp_mv_06 = 40.00
