* MUDIF channel
.subckt mudif_top vdd vss inp inn outp outn bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in
xdrv vdd vss bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 mudif_drv
xbias vdd vss en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 vbp vnd vbpi2 vfgi1 vfgi2 vfgo vfgmp vcm vcm mudif_bias
xcm vdd vss en enb fgrst fgrstb clamp vfgmp vnd inp inn vbpi1 mudif_cmloop
xfilter vdd vss inp inn outp outn vbpi1 vbpi2 vfgi1 vfgi2 vfgo vfgmp vcm fgrst fgrstb clamp clampb mudif_filter
xload vdd vss en enb outp outn vocm mudif_load

* wire loads between blocks, estimated
cwvbp vbp vss 50f
cwvbpi1 vbpi1 vss 50f
cwvbpi2 vbpi2 vss 100f
cwfgi1 vfgi1 vss 50f
cwfgi2 vfgi2 vss 50f
cwfgo vfgo vss 50f
cwfgmp vfgmp vss 50f
cwvcm vcm vss 100f
cwop outp vss 30f
cwon outn vss 30f
.ends mudif_top
