* Trim code at the time tcode_at
.save v(trim3) v(trim2) v(trim1) v(trim0)
.meas tran trim3_v find v(trim3) at={tcode_at}
.meas tran trim2_v find v(trim2) at={tcode_at}
.meas tran trim1_v find v(trim1) at={tcode_at}
.meas tran trim0_v find v(trim0) at={tcode_at}
.meas tran code_found param='8*(trim3_v>vdd/2 ? 1 : 0) + 4*(trim2_v>vdd/2 ? 1 : 0) + 2*(trim1_v>vdd/2 ? 1 : 0) + (trim0_v>vdd/2 ? 1 : 0)'
