* ss, the kit's slow models with worst-case resistors and capacitors at 1.08 V and 125 C, as signoff assembles its header
.lib ${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib ${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib ${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib ${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib ${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib ${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include ${PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 125
.param vdd=1.08
