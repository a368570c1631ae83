* MUDIF channel
.subckt mudif_top vdd vss inp inn outp outn bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in
xdrv vdd vss bias_en_in fg_rst_in clamp_in trim0_in trim1_in trim2_in en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 mudif_drv
xbias vdd vss en enb fgrst fgrstb clamp clampb trim0 trim1 trim2 vbp vfgi vfgo vfgm vcm vcm mudif_bias
xfilter vdd vss inp inn outp outn vbp vfgi vfgo vfgm vcm fgrst fgrstb clamp clampb mudif_filter
xload vdd vss en enb outp outn vocm mudif_load

* wire loads between blocks, estimated
cwvbp vbp vss 100f
cwfgi vfgi vss 50f
cwfgo vfgo vss 50f
cwfgm vfgm vss 50f
cwvcm vcm vss 100f
cwop outp vss 30f
cwon outn vss 30f
.ends mudif_top
