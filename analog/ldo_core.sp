*------------------------------------------------------------------------------
* ldo_core.sp  analog core of the regulator
*------------------------------------------------------------------------------
* pg/pgate and vfb/vfbe are one net each in the IP. They are separate
* ports only so that a testbench can break the loop there.
.subckt ldo_core vin vaon vss vref vout en cal eq strobe ssrel
+ trim4 trim3 trim2 trim1 trim0 cmp bias_ok pg pgate vfb vfbe

* reference currents
xbias vin vss en_h ib_ea ib_dac ib_ffa ib_sum ss bias_ok_h bias

* up-shifted controls
xlsen  vin vaon vss en     en_h     en_hb     ls_up
xlscal vin vaon vss cal    cal_h    cal_hb    ls_up
xlseq  vin vaon vss eq     eq_h     eq_hb     ls_up
xlsstr vin vaon vss strobe strobe_h strobe_hb ls_up
xlsssr vin vaon vss ssrel  ssrel_h  ssrel_hb  ls_up

* error amplifier and trim
xea  vin vss vref vfbe ss eo eo_s mir fold_a fold_b ib_ea cal_h cal_hb eq_h eq_hb ea
xdac vin vaon vss fold_a fold_b ib_dac cal_h trim4 trim3 trim2 trim1 trim0 trim_dac
xss  vin vss cal_h cal_hb ssrel_hb ss softstart

* pass path
xffa  vin vss ib_ffa pg cal_h ffa
xsum  vin vss eo_s pg vout ib_sum en_h cal_h sum_drv
xpass vin pgate vout pass
xdiv  vout vfb vss divider

* Mc's isolated well in sum_drv (body vout, ring and nBuLay vin)
* The block's extraction gives no nBuLay junction and signoff refuses an
* isolbox in a drawn cell, so the junction is placed here. Its sizes are
* the drawn well's, because the kit's own area formulas assume a 1.05 um
* ring, and make well-rings holds them to the drawing within 1 %.
xmcwell vout vin vss isolbox w=97.01u l=34.33u aw=2930.93p pw=250.24u
+       ab=3330.35p pb=262.68u

* offset read-out
xcmp  vin vss eo mir strobe_h cal_h en_h cal_hb en_hb cmp_h comparator
xlscm vin vaon vss cmp_h     cmp     ls_down
xlsbo vin vaon vss bias_ok_h bias_ok ls_down

* wire loads between blocks
* Estimates at 0.075 fF/um of Metal2, lengths from the core's floorplan
xwpg   pg        vss cparasitic c=7.5f    ; 100 um, ffa to pass to sum_drv
xwout  vout      vss cparasitic c=11f     ; 150 um, pass to sum_drv and divider
xwfb   vfb       vss cparasitic c=5f      ; 65 um
xweos  eo_s      vss cparasitic c=29f     ; 390 um
xweo   eo        vss cparasitic c=2.3f    ; 30 um, to the comparator
xwmir  mir       vss cparasitic c=2.3f    ; 30 um, to the comparator
xwfda  fold_a    vss cparasitic c=5.6f    ; 75 um
xwfdb  fold_b    vss cparasitic c=5.6f    ; 75 um
xwss   ss        vss cparasitic c=5.3f    ; 70 um
xwiea  ib_ea     vss cparasitic c=12f     ; 160 um
xwidac ib_dac    vss cparasitic c=19f     ; 250 um
xwiffa ib_ffa    vss cparasitic c=27f     ; 355 um
xwisum ib_sum    vss cparasitic c=27f     ; 365 um
xwcal  cal_h     vss cparasitic c=98f     ; 1300 um, to six blocks
xwcalb cal_hb    vss cparasitic c=50f     ; 670 um, to three blocks
xwen   en_h      vss cparasitic c=83f     ; 1100 um, to three blocks
xwenb  en_hb     vss cparasitic c=31f     ; 410 um
xweq   eq_h      vss cparasitic c=17f     ; 230 um
xweqb  eq_hb     vss cparasitic c=11f     ; 145 um
xwstr  strobe_h  vss cparasitic c=20f     ; 270 um
xwssr  ssrel_hb  vss cparasitic c=13f     ; 175 um
xwcmp  cmp_h     vss cparasitic c=20f     ; 270 um
xwbok  bias_ok_h vss cparasitic c=21f     ; 275 um
.ends ldo_core
