terminal currents of BSIM4 devices against their instance currents
* every leakage mechanism on: channel, junction, GIDL, gate tunnelling, impact ionisation
.model nall nmos level=54 version=4.5 toxe=1.5e-9 igcmod=1 igbmod=1 diomod=1 jss=1e-4 alpha0=1e-6 beta0=8 aigsd=0.43 bigsd=0.054 cigsd=0.075 dlcig=2e-8 nigc=1 pigcd=1.5 agidl=1e-6 bgidl=1e9 cgidl=0.2 egidl=0.2
.model pall pmos level=54 version=4.5 toxe=1.5e-9 igcmod=1 igbmod=1 diomod=1 jss=1e-4 alpha0=1e-6 beta0=8 aigsd=0.43 bigsd=0.054 cigsd=0.075 dlcig=2e-8 nigc=1 pigcd=1.5 agidl=1e-6 bgidl=1e9 cgidl=0.2 egidl=0.2
* GIDL off, so the gate-drain overlap current shows at zero V_DS
.model nnogidl nmos level=54 version=4.5 toxe=1.5e-9 igcmod=1 igbmod=1 diomod=1 jss=1e-4 alpha0=1e-6 beta0=8 aigsd=0.43 bigsd=0.054 cigsd=0.075 dlcig=2e-8 nigc=1 pigcd=1.5 agidl=0
.model pnogidl pmos level=54 version=4.5 toxe=1.5e-9 igcmod=1 igbmod=1 diomod=1 jss=1e-4 alpha0=1e-6 beta0=8 aigsd=0.43 bigsd=0.054 cigsd=0.075 dlcig=2e-8 nigc=1 pigcd=1.5 agidl=0
.temp 85
* each device: drain, gate, source, bulk in volts, the drain and the source each fed through a 0 V
* sense source
* nfet: off, GIDL at the drain
vd1 fd1 0 dc 1.2
vsense1 fd1 d1 0
vg1 g1 0 dc -0.5
vs1 fs1 0 dc 0.2
vssense1 fs1 s1 0
vb1 b1 0 dc 0
m1 d1 g1 s1 b1 nall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: off, GIDL at the source, reverse mode
vd2 fd2 0 dc 0.2
vsense2 fd2 d2 0
vg2 g2 0 dc -0.5
vs2 fs2 0 dc 1.2
vssense2 fs2 s2 0
vb2 b2 0 dc 0
m2 d2 g2 s2 b2 nall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: on, small V_DS
vd3 fd3 0 dc 0.2
vsense3 fd3 d3 0
vg3 g3 0 dc 1.5
vs3 fs3 0 dc 0
vssense3 fs3 s3 0
vb3 b3 0 dc 0
m3 d3 g3 s3 b3 nall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: on, small V_DS, reverse mode
vd4 fd4 0 dc 0
vsense4 fd4 d4 0
vg4 g4 0 dc 1.5
vs4 fs4 0 dc 0.2
vssense4 fs4 s4 0
vb4 b4 0 dc 0
m4 d4 g4 s4 b4 nall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: saturated, impact ionisation
vd5 fd5 0 dc 1.5
vsense5 fd5 d5 0
vg5 g5 0 dc 0.9
vs5 fs5 0 dc 0
vssense5 fs5 s5 0
vb5 b5 0 dc 0
m5 d5 g5 s5 b5 nall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: saturated, impact ionisation, reverse mode
vd6 fd6 0 dc 0
vsense6 fd6 d6 0
vg6 g6 0 dc 0.9
vs6 fs6 0 dc 1.5
vssense6 fs6 s6 0
vb6 b6 0 dc 0
m6 d6 g6 s6 b6 nall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: off, a floating gate above its level
vd7 fd7 0 dc 0.6
vsense7 fd7 d7 0
vg7 g7 0 dc 0
vs7 fs7 0 dc 0.5
vssense7 fs7 s7 0
vb7 b7 0 dc 0
m7 d7 g7 s7 b7 nall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: off, a floating gate below its level
vd8 fd8 0 dc 0.4
vsense8 fd8 d8 0
vg8 g8 0 dc 0
vs8 fs8 0 dc 0.5
vssense8 fs8 s8 0
vb8 b8 0 dc 0
m8 d8 g8 s8 b8 nall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: accumulated at zero V_DS, overlap tunnelling
vd9 fd9 0 dc 0
vsense9 fd9 d9 0
vg9 g9 0 dc -1.5
vs9 fs9 0 dc 0
vssense9 fs9 s9 0
vb9 b9 0 dc 0
m9 d9 g9 s9 b9 nnogidl w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* nfet: junction and overlap
vd10 fd10 0 dc 0.3
vsense10 fd10 d10 0
vg10 g10 0 dc -1.2
vs10 fs10 0 dc 0
vssense10 fs10 s10 0
vb10 b10 0 dc 0
m10 d10 g10 s10 b10 nnogidl w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: off, GIDL at the drain
vd11 fd11 0 dc 0.3
vsense11 fd11 d11 0
vg11 g11 0 dc 2
vs11 fs11 0 dc 1.3
vssense11 fs11 s11 0
vb11 b11 0 dc 1.5
m11 d11 g11 s11 b11 pall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: off, GIDL at the source, reverse mode
vd12 fd12 0 dc 1.3
vsense12 fd12 d12 0
vg12 g12 0 dc 2
vs12 fs12 0 dc 0.3
vssense12 fs12 s12 0
vb12 b12 0 dc 1.5
m12 d12 g12 s12 b12 pall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: on, small V_DS
vd13 fd13 0 dc 1.3
vsense13 fd13 d13 0
vg13 g13 0 dc 0
vs13 fs13 0 dc 1.5
vssense13 fs13 s13 0
vb13 b13 0 dc 1.5
m13 d13 g13 s13 b13 pall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: on, small V_DS, reverse mode
vd14 fd14 0 dc 1.5
vsense14 fd14 d14 0
vg14 g14 0 dc 0
vs14 fs14 0 dc 1.3
vssense14 fs14 s14 0
vb14 b14 0 dc 1.5
m14 d14 g14 s14 b14 pall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: saturated, impact ionisation
vd15 fd15 0 dc 0
vsense15 fd15 d15 0
vg15 g15 0 dc 0.6
vs15 fs15 0 dc 1.5
vssense15 fs15 s15 0
vb15 b15 0 dc 1.5
m15 d15 g15 s15 b15 pall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: saturated, impact ionisation, reverse mode
vd16 fd16 0 dc 1.5
vsense16 fd16 d16 0
vg16 g16 0 dc 0.6
vs16 fs16 0 dc 0
vssense16 fs16 s16 0
vb16 b16 0 dc 1.5
m16 d16 g16 s16 b16 pall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: off, a floating gate above its level
vd17 fd17 0 dc 0.9
vsense17 fd17 d17 0
vg17 g17 0 dc 1.5
vs17 fs17 0 dc 1
vssense17 fs17 s17 0
vb17 b17 0 dc 1.5
m17 d17 g17 s17 b17 pall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: off, a floating gate below its level
vd18 fd18 0 dc 1.1
vsense18 fd18 d18 0
vg18 g18 0 dc 1.5
vs18 fs18 0 dc 1
vssense18 fs18 s18 0
vb18 b18 0 dc 1.5
m18 d18 g18 s18 b18 pall w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: accumulated at zero V_DS, overlap tunnelling
vd19 fd19 0 dc 1.5
vsense19 fd19 d19 0
vg19 g19 0 dc 3
vs19 fs19 0 dc 1.5
vssense19 fs19 s19 0
vb19 b19 0 dc 1.5
m19 d19 g19 s19 b19 pnogidl w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* pfet: junction and overlap
vd20 fd20 0 dc 1.2
vsense20 fd20 d20 0
vg20 g20 0 dc 2.7
vs20 fs20 0 dc 1.5
vssense20 fs20 s20 0
vb20 b20 0 dc 1.5
m20 d20 g20 s20 b20 pnogidl w=1u l=0.15u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.control
set num_threads=1
set numdgt=12
op
print i(vsense1)
print @m1[id]
print @m1[ibd]
print @m1[igidl]
print @m1[igd]
print @m1[igcd]
print @m1[igcs]
print @m1[isub]
print i(vssense1)
print @m1[ibs]
print @m1[igisl]
print @m1[igs]
print i(vsense2)
print @m2[id]
print @m2[ibd]
print @m2[igidl]
print @m2[igd]
print @m2[igcd]
print @m2[igcs]
print @m2[isub]
print i(vssense2)
print @m2[ibs]
print @m2[igisl]
print @m2[igs]
print i(vsense3)
print @m3[id]
print @m3[ibd]
print @m3[igidl]
print @m3[igd]
print @m3[igcd]
print @m3[igcs]
print @m3[isub]
print i(vssense3)
print @m3[ibs]
print @m3[igisl]
print @m3[igs]
print i(vsense4)
print @m4[id]
print @m4[ibd]
print @m4[igidl]
print @m4[igd]
print @m4[igcd]
print @m4[igcs]
print @m4[isub]
print i(vssense4)
print @m4[ibs]
print @m4[igisl]
print @m4[igs]
print i(vsense5)
print @m5[id]
print @m5[ibd]
print @m5[igidl]
print @m5[igd]
print @m5[igcd]
print @m5[igcs]
print @m5[isub]
print i(vssense5)
print @m5[ibs]
print @m5[igisl]
print @m5[igs]
print i(vsense6)
print @m6[id]
print @m6[ibd]
print @m6[igidl]
print @m6[igd]
print @m6[igcd]
print @m6[igcs]
print @m6[isub]
print i(vssense6)
print @m6[ibs]
print @m6[igisl]
print @m6[igs]
print i(vsense7)
print @m7[id]
print @m7[ibd]
print @m7[igidl]
print @m7[igd]
print @m7[igcd]
print @m7[igcs]
print @m7[isub]
print i(vssense7)
print @m7[ibs]
print @m7[igisl]
print @m7[igs]
print i(vsense8)
print @m8[id]
print @m8[ibd]
print @m8[igidl]
print @m8[igd]
print @m8[igcd]
print @m8[igcs]
print @m8[isub]
print i(vssense8)
print @m8[ibs]
print @m8[igisl]
print @m8[igs]
print i(vsense9)
print @m9[id]
print @m9[ibd]
print @m9[igidl]
print @m9[igd]
print @m9[igcd]
print @m9[igcs]
print @m9[isub]
print i(vssense9)
print @m9[ibs]
print @m9[igisl]
print @m9[igs]
print i(vsense10)
print @m10[id]
print @m10[ibd]
print @m10[igidl]
print @m10[igd]
print @m10[igcd]
print @m10[igcs]
print @m10[isub]
print i(vssense10)
print @m10[ibs]
print @m10[igisl]
print @m10[igs]
print i(vsense11)
print @m11[id]
print @m11[ibd]
print @m11[igidl]
print @m11[igd]
print @m11[igcd]
print @m11[igcs]
print @m11[isub]
print i(vssense11)
print @m11[ibs]
print @m11[igisl]
print @m11[igs]
print i(vsense12)
print @m12[id]
print @m12[ibd]
print @m12[igidl]
print @m12[igd]
print @m12[igcd]
print @m12[igcs]
print @m12[isub]
print i(vssense12)
print @m12[ibs]
print @m12[igisl]
print @m12[igs]
print i(vsense13)
print @m13[id]
print @m13[ibd]
print @m13[igidl]
print @m13[igd]
print @m13[igcd]
print @m13[igcs]
print @m13[isub]
print i(vssense13)
print @m13[ibs]
print @m13[igisl]
print @m13[igs]
print i(vsense14)
print @m14[id]
print @m14[ibd]
print @m14[igidl]
print @m14[igd]
print @m14[igcd]
print @m14[igcs]
print @m14[isub]
print i(vssense14)
print @m14[ibs]
print @m14[igisl]
print @m14[igs]
print i(vsense15)
print @m15[id]
print @m15[ibd]
print @m15[igidl]
print @m15[igd]
print @m15[igcd]
print @m15[igcs]
print @m15[isub]
print i(vssense15)
print @m15[ibs]
print @m15[igisl]
print @m15[igs]
print i(vsense16)
print @m16[id]
print @m16[ibd]
print @m16[igidl]
print @m16[igd]
print @m16[igcd]
print @m16[igcs]
print @m16[isub]
print i(vssense16)
print @m16[ibs]
print @m16[igisl]
print @m16[igs]
print i(vsense17)
print @m17[id]
print @m17[ibd]
print @m17[igidl]
print @m17[igd]
print @m17[igcd]
print @m17[igcs]
print @m17[isub]
print i(vssense17)
print @m17[ibs]
print @m17[igisl]
print @m17[igs]
print i(vsense18)
print @m18[id]
print @m18[ibd]
print @m18[igidl]
print @m18[igd]
print @m18[igcd]
print @m18[igcs]
print @m18[isub]
print i(vssense18)
print @m18[ibs]
print @m18[igisl]
print @m18[igs]
print i(vsense19)
print @m19[id]
print @m19[ibd]
print @m19[igidl]
print @m19[igd]
print @m19[igcd]
print @m19[igcs]
print @m19[isub]
print i(vssense19)
print @m19[ibs]
print @m19[igisl]
print @m19[igs]
print i(vsense20)
print @m20[id]
print @m20[ibd]
print @m20[igidl]
print @m20[igd]
print @m20[igcd]
print @m20[igcs]
print @m20[isub]
print i(vssense20)
print @m20[ibs]
print @m20[igisl]
print @m20[igs]
.endc
.end
