* loop dtc fit and settle runs: the dtc with its bias, loaded by the detector's clock input (supplies,
* bias_en, the code bits and the detector's data bits come from the run deck)

Xbias bias_en i_fine i_unit i_dtc vdd vss bias
Xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 i_dtc dtc_out vdd vss dtc
Xload_saff dtc_out div_out div_out_b q q_b vdd vss saff
