v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by tb_pattern_sch.py from padra.pattern} -600 -800 0 0 0.4 0.4 {}
C {sram_array.sym} 0 0 0 0 {name=xarr}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l1 sig_type=std_logic lab=wl0}
C {devices/lab_pin.sym} -100 -140 0 0 {name=l2 sig_type=std_logic lab=wl1}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l3 sig_type=std_logic lab=wl2}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l4 sig_type=std_logic lab=wl3}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l5 sig_type=std_logic lab=wl4}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l6 sig_type=std_logic lab=wl5}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l7 sig_type=std_logic lab=wl6}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l8 sig_type=std_logic lab=wl7}
C {devices/lab_pin.sym} -100 0 0 0 {name=l9 sig_type=std_logic lab=wl8}
C {devices/lab_pin.sym} -100 20 0 0 {name=l10 sig_type=std_logic lab=wl9}
C {devices/lab_pin.sym} -100 40 0 0 {name=l11 sig_type=std_logic lab=wl10}
C {devices/lab_pin.sym} -100 60 0 0 {name=l12 sig_type=std_logic lab=wl11}
C {devices/lab_pin.sym} -100 80 0 0 {name=l13 sig_type=std_logic lab=wl12}
C {devices/lab_pin.sym} -100 100 0 0 {name=l14 sig_type=std_logic lab=wl13}
C {devices/lab_pin.sym} -100 120 0 0 {name=l15 sig_type=std_logic lab=wl14}
C {devices/lab_pin.sym} -100 140 0 0 {name=l16 sig_type=std_logic lab=wl15}
C {devices/lab_pin.sym} -100 160 0 0 {name=l17 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 100 -160 2 0 {name=l18 sig_type=std_logic lab=bl0}
C {devices/lab_pin.sym} 100 -140 2 0 {name=l19 sig_type=std_logic lab=blb0}
C {devices/lab_pin.sym} 100 -120 2 0 {name=l20 sig_type=std_logic lab=bl1}
C {devices/lab_pin.sym} 100 -100 2 0 {name=l21 sig_type=std_logic lab=blb1}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 200 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sense_amp.sym} 600 0 0 0 {name=xsa0}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l24 sig_type=std_logic lab=bl0}
C {devices/lab_pin.sym} 520 0 0 0 {name=l25 sig_type=std_logic lab=blb0}
C {devices/lab_pin.sym} 520 40 0 0 {name=l26 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 680 -40 2 0 {name=l27 sig_type=std_logic lab=out0}
C {devices/lab_pin.sym} 680 0 2 0 {name=l28 sig_type=std_logic lab=outb0}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 80 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 0 0 0 {name=Cout0 value=5f footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l31 sig_type=std_logic lab=out0}
C {devices/lab_pin.sym} 900 30 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/capa.sym} 1020 0 0 0 {name=Coutb0 value=5f footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l33 sig_type=std_logic lab=outb0}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l34 sig_type=std_logic lab=0}
C {sense_amp.sym} 600 300 0 0 {name=xsa1}
C {devices/lab_pin.sym} 520 260 0 0 {name=l35 sig_type=std_logic lab=bl1}
C {devices/lab_pin.sym} 520 300 0 0 {name=l36 sig_type=std_logic lab=blb1}
C {devices/lab_pin.sym} 520 340 0 0 {name=l37 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 680 260 2 0 {name=l38 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 680 300 2 0 {name=l39 sig_type=std_logic lab=outb1}
C {devices/lab_pin.sym} 600 220 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 380 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 300 0 0 {name=Cout1 value=5f footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l42 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/capa.sym} 1020 300 0 0 {name=Coutb1 value=5f footprint=1206 device="ceramic capacitor" m=1}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l44 sig_type=std_logic lab=outb1}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 1200 0 0 0 {name=Swbl0 model=write_switch device_model=""}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l46 sig_type=std_logic lab=bl0}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l47 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l48 sig_type=std_logic lab=wbl0}
C {devices/lab_pin.sym} 1160 20 0 0 {name=l49 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 1350 0 0 0 {name=Swblb0 model=write_switch device_model=""}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l50 sig_type=std_logic lab=blb0}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l51 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1310 0 0 0 {name=l52 sig_type=std_logic lab=wblb0}
C {devices/lab_pin.sym} 1310 20 0 0 {name=l53 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 1500 0 0 0 {name=Swbl1 model=write_switch device_model=""}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l54 sig_type=std_logic lab=bl1}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l55 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l56 sig_type=std_logic lab=wbl1}
C {devices/lab_pin.sym} 1460 20 0 0 {name=l57 sig_type=std_logic lab=0}
C {devices/switch_ngspice.sym} 1650 0 0 0 {name=Swblb1 model=write_switch device_model=""}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l58 sig_type=std_logic lab=blb1}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l59 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1610 0 0 0 {name=l60 sig_type=std_logic lab=wblb1}
C {devices/lab_pin.sym} 1610 20 0 0 {name=l61 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 900 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 870 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 930 0 0 {name=l63 sig_type=std_logic lab=0}
C {devices/vsource.sym} 120 900 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} 120 870 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 930 0 0 {name=l65 sig_type=std_logic lab=0}
C {devices/vsource.sym} 240 900 0 0 {name=Vpre value="pwl(0p 0 980p 0 1000p \{vdd\} 1740p \{vdd\} 1760p 0 2720p 0 2740p \{vdd\} 3480p \{vdd\} 3500p 0 4460p 0 4480p \{vdd\} 5220p \{vdd\} 5240p 0 6200p 0 6220p \{vdd\} 6960p \{vdd\} 6980p 0 7940p 0 7960p \{vdd\} 8700p \{vdd\} 8720p 0 9680p 0 9700p \{vdd\} 10440p \{vdd\} 10460p 0 11420p 0 11440p \{vdd\} 12180p \{vdd\} 12200p 0 13160p 0 13180p \{vdd\} 13920p \{vdd\} 13940p 0 14900p 0 14920p \{vdd\} 15660p \{vdd\} 15680p 0 16640p 0 16660p \{vdd\} 17400p \{vdd\} 17420p 0 18380p 0 18400p \{vdd\} 19140p \{vdd\} 19160p 0 20120p 0 20140p \{vdd\} 20880p \{vdd\} 20900p 0 21860p 0 21880p \{vdd\} 22620p \{vdd\} 22640p 0 23600p 0 23620p \{vdd\} 24360p \{vdd\} 24380p 0 25340p 0 25360p \{vdd\} 26100p \{vdd\} 26120p 0 27080p 0 27100p \{vdd\} 27840p \{vdd\} 27860p 0 31820p 0 31840p \{vdd\} 33520p \{vdd\} 33540p 0 37500p 0 37520p \{vdd\} 39200p \{vdd\} 39220p 0 43180p 0 43200p \{vdd\} 44880p \{vdd\} 44900p 0 48860p 0 48880p \{vdd\} 50560p \{vdd\} 50580p 0 54540p 0 54560p \{vdd\} 56240p \{vdd\} 56260p 0 60220p 0 60240p \{vdd\} 61920p \{vdd\} 61940p 0 65900p 0 65920p \{vdd\} 67600p \{vdd\} 67620p 0 71580p 0 71600p \{vdd\} 73280p \{vdd\} 73300p 0 77260p 0 77280p \{vdd\} 78960p \{vdd\} 78980p 0 82940p 0 82960p \{vdd\} 84640p \{vdd\} 84660p 0 88620p 0 88640p \{vdd\} 90320p \{vdd\} 90340p 0 94300p 0 94320p \{vdd\} 96000p \{vdd\} 96020p 0 99980p 0 100000p \{vdd\} 101680p \{vdd\} 101700p 0 105660p 0 105680p \{vdd\} 107360p \{vdd\} 107380p 0 111340p 0 111360p \{vdd\} 113040p \{vdd\} 113060p 0 117020p 0 117040p \{vdd\} 118720p \{vdd\} 118740p 0 119700p 0 119720p \{vdd\} 120460p \{vdd\} 120480p 0 121440p 0 121460p \{vdd\} 122200p \{vdd\} 122220p 0 123180p 0 123200p \{vdd\} 123940p \{vdd\} 123960p 0 124920p 0 124940p \{vdd\} 125680p \{vdd\} 125700p 0 126660p 0 126680p \{vdd\} 127420p \{vdd\} 127440p 0 128400p 0 128420p \{vdd\} 129160p \{vdd\} 129180p 0 130140p 0 130160p \{vdd\} 130900p \{vdd\} 130920p 0 131880p 0 131900p \{vdd\} 132640p \{vdd\} 132660p 0 133620p 0 133640p \{vdd\} 134380p \{vdd\} 134400p 0 135360p 0 135380p \{vdd\} 136120p \{vdd\} 136140p 0 137100p 0 137120p \{vdd\} 137860p \{vdd\} 137880p 0 138840p 0 138860p \{vdd\} 139600p \{vdd\} 139620p 0 140580p 0 140600p \{vdd\} 141340p \{vdd\} 141360p 0 142320p 0 142340p \{vdd\} 143080p \{vdd\} 143100p 0 144060p 0 144080p \{vdd\} 144820p \{vdd\} 144840p 0 145800p 0 145820p \{vdd\} 146560p \{vdd\} 146580p 0 150540p 0 150560p \{vdd\} 152240p \{vdd\} 152260p 0 156220p 0 156240p \{vdd\} 157920p \{vdd\} 157940p 0 161900p 0 161920p \{vdd\} 163600p \{vdd\} 163620p 0 167580p 0 167600p \{vdd\} 169280p \{vdd\} 169300p 0 173260p 0 173280p \{vdd\} 174960p \{vdd\} 174980p 0 178940p 0 178960p \{vdd\} 180640p \{vdd\} 180660p 0 184620p 0 184640p \{vdd\} 186320p \{vdd\} 186340p 0 190300p 0 190320p \{vdd\} 192000p \{vdd\} 192020p 0 195980p 0 196000p \{vdd\} 197680p \{vdd\} 197700p 0 201660p 0 201680p \{vdd\} 203360p \{vdd\} 203380p 0 207340p 0 207360p \{vdd\} 209040p \{vdd\} 209060p 0 213020p 0 213040p \{vdd\} 214720p \{vdd\} 214740p 0 218700p 0 218720p \{vdd\} 220400p \{vdd\} 220420p 0 224380p 0 224400p \{vdd\} 226080p \{vdd\} 226100p 0 230060p 0 230080p \{vdd\} 231760p \{vdd\} 231780p 0 235740p 0 235760p \{vdd\} 237440p \{vdd\} 237460p 0 238420p 0 238440p \{vdd\} 239180p \{vdd\} 239200p 0 240160p 0 240180p \{vdd\} 240920p \{vdd\} 240940p 0 244900p 0 244920p \{vdd\} 246600p \{vdd\} 246620p 0 250580p 0 250600p \{vdd\} 252280p \{vdd\} 252300p 0 253260p 0 253280p \{vdd\} 254020p \{vdd\} 254040p 0 255000p 0 255020p \{vdd\} 255760p \{vdd\} 255780p 0 259740p 0 259760p \{vdd\} 261440p \{vdd\} 261460p 0 265420p 0 265440p \{vdd\} 267120p \{vdd\} 267140p 0 268100p 0 268120p \{vdd\} 268860p \{vdd\} 268880p 0 269840p 0 269860p \{vdd\} 270600p \{vdd\} 270620p 0 271580p 0 271600p \{vdd\} 272340p \{vdd\} 272360p 0 276320p 0 276340p \{vdd\} 278020p \{vdd\} 278040p 0 279000p 0 279020p \{vdd\} 279760p \{vdd\} 279780p 0 280740p 0 280760p \{vdd\} 281500p \{vdd\} 281520p 0 285480p 0 285500p \{vdd\} 287180p \{vdd\} 287200p 0 288160p 0 288180p \{vdd\} 288920p \{vdd\} 288940p 0 292900p 0 292920p \{vdd\} 294600p \{vdd\} 294620p 0 295580p 0 295600p \{vdd\} 296340p \{vdd\} 296360p 0 300320p 0 300340p \{vdd\} 302020p \{vdd\} 302040p 0 303000p 0 303020p \{vdd\} 303760p \{vdd\} 303780p 0 307740p 0 307760p \{vdd\} 309440p \{vdd\} 309460p 0 310420p 0 310440p \{vdd\} 311180p \{vdd\} 311200p 0 312160p 0 312180p \{vdd\} 312920p \{vdd\} 312940p 0 316900p 0 316920p \{vdd\} 318600p \{vdd\} 318620p 0 322580p 0 322600p \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 240 870 0 0 {name=l66 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 240 930 0 0 {name=l67 sig_type=std_logic lab=0}
C {devices/vsource.sym} 360 900 0 0 {name=Vsae value="pwl(0p 0 \{31890p + t_wl_sae\} 0 \{31910p + t_wl_sae\} \{vdd\} 33440p \{vdd\} 33460p 0 \{37570p + t_wl_sae\} 0 \{37590p + t_wl_sae\} \{vdd\} 39120p \{vdd\} 39140p 0 \{43250p + t_wl_sae\} 0 \{43270p + t_wl_sae\} \{vdd\} 44800p \{vdd\} 44820p 0 \{48930p + t_wl_sae\} 0 \{48950p + t_wl_sae\} \{vdd\} 50480p \{vdd\} 50500p 0 \{54610p + t_wl_sae\} 0 \{54630p + t_wl_sae\} \{vdd\} 56160p \{vdd\} 56180p 0 \{60290p + t_wl_sae\} 0 \{60310p + t_wl_sae\} \{vdd\} 61840p \{vdd\} 61860p 0 \{65970p + t_wl_sae\} 0 \{65990p + t_wl_sae\} \{vdd\} 67520p \{vdd\} 67540p 0 \{71650p + t_wl_sae\} 0 \{71670p + t_wl_sae\} \{vdd\} 73200p \{vdd\} 73220p 0 \{77330p + t_wl_sae\} 0 \{77350p + t_wl_sae\} \{vdd\} 78880p \{vdd\} 78900p 0 \{83010p + t_wl_sae\} 0 \{83030p + t_wl_sae\} \{vdd\} 84560p \{vdd\} 84580p 0 \{88690p + t_wl_sae\} 0 \{88710p + t_wl_sae\} \{vdd\} 90240p \{vdd\} 90260p 0 \{94370p + t_wl_sae\} 0 \{94390p + t_wl_sae\} \{vdd\} 95920p \{vdd\} 95940p 0 \{100050p + t_wl_sae\} 0 \{100070p + t_wl_sae\} \{vdd\} 101600p \{vdd\} 101620p 0 \{105730p + t_wl_sae\} 0 \{105750p + t_wl_sae\} \{vdd\} 107280p \{vdd\} 107300p 0 \{111410p + t_wl_sae\} 0 \{111430p + t_wl_sae\} \{vdd\} 112960p \{vdd\} 112980p 0 \{117090p + t_wl_sae\} 0 \{117110p + t_wl_sae\} \{vdd\} 118640p \{vdd\} 118660p 0 \{150610p + t_wl_sae\} 0 \{150630p + t_wl_sae\} \{vdd\} 152160p \{vdd\} 152180p 0 \{156290p + t_wl_sae\} 0 \{156310p + t_wl_sae\} \{vdd\} 157840p \{vdd\} 157860p 0 \{161970p + t_wl_sae\} 0 \{161990p + t_wl_sae\} \{vdd\} 163520p \{vdd\} 163540p 0 \{167650p + t_wl_sae\} 0 \{167670p + t_wl_sae\} \{vdd\} 169200p \{vdd\} 169220p 0 \{173330p + t_wl_sae\} 0 \{173350p + t_wl_sae\} \{vdd\} 174880p \{vdd\} 174900p 0 \{179010p + t_wl_sae\} 0 \{179030p + t_wl_sae\} \{vdd\} 180560p \{vdd\} 180580p 0 \{184690p + t_wl_sae\} 0 \{184710p + t_wl_sae\} \{vdd\} 186240p \{vdd\} 186260p 0 \{190370p + t_wl_sae\} 0 \{190390p + t_wl_sae\} \{vdd\} 191920p \{vdd\} 191940p 0 \{196050p + t_wl_sae\} 0 \{196070p + t_wl_sae\} \{vdd\} 197600p \{vdd\} 197620p 0 \{201730p + t_wl_sae\} 0 \{201750p + t_wl_sae\} \{vdd\} 203280p \{vdd\} 203300p 0 \{207410p + t_wl_sae\} 0 \{207430p + t_wl_sae\} \{vdd\} 208960p \{vdd\} 208980p 0 \{213090p + t_wl_sae\} 0 \{213110p + t_wl_sae\} \{vdd\} 214640p \{vdd\} 214660p 0 \{218770p + t_wl_sae\} 0 \{218790p + t_wl_sae\} \{vdd\} 220320p \{vdd\} 220340p 0 \{224450p + t_wl_sae\} 0 \{224470p + t_wl_sae\} \{vdd\} 226000p \{vdd\} 226020p 0 \{230130p + t_wl_sae\} 0 \{230150p + t_wl_sae\} \{vdd\} 231680p \{vdd\} 231700p 0 \{235810p + t_wl_sae\} 0 \{235830p + t_wl_sae\} \{vdd\} 237360p \{vdd\} 237380p 0 \{244970p + t_wl_sae\} 0 \{244990p + t_wl_sae\} \{vdd\} 246520p \{vdd\} 246540p 0 \{250650p + t_wl_sae\} 0 \{250670p + t_wl_sae\} \{vdd\} 252200p \{vdd\} 252220p 0 \{259810p + t_wl_sae\} 0 \{259830p + t_wl_sae\} \{vdd\} 261360p \{vdd\} 261380p 0 \{265490p + t_wl_sae\} 0 \{265510p + t_wl_sae\} \{vdd\} 267040p \{vdd\} 267060p 0 \{276390p + t_wl_sae\} 0 \{276410p + t_wl_sae\} \{vdd\} 277940p \{vdd\} 277960p 0 \{285550p + t_wl_sae\} 0 \{285570p + t_wl_sae\} \{vdd\} 287100p \{vdd\} 287120p 0 \{292970p + t_wl_sae\} 0 \{292990p + t_wl_sae\} \{vdd\} 294520p \{vdd\} 294540p 0 \{300390p + t_wl_sae\} 0 \{300410p + t_wl_sae\} \{vdd\} 301940p \{vdd\} 301960p 0 \{307810p + t_wl_sae\} 0 \{307830p + t_wl_sae\} \{vdd\} 309360p \{vdd\} 309380p 0 \{316970p + t_wl_sae\} 0 \{316990p + t_wl_sae\} \{vdd\} 318520p \{vdd\} 318540p 0 \{322650p + t_wl_sae\} 0 \{322670p + t_wl_sae\} \{vdd\} 324200p \{vdd\} 324220p 0)" savecurrent=false}
C {devices/lab_pin.sym} 360 870 0 0 {name=l68 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 360 930 0 0 {name=l69 sig_type=std_logic lab=0}
C {devices/vsource.sym} 480 900 0 0 {name=Vwl0 value="pwl(0p 0 1100p 0 1120p \{vdd\} 1620p \{vdd\} 1640p 0 31890p 0 31910p \{vdd\} \{31890p + t_wl_sae\} \{vdd\} \{31910p + t_wl_sae\} 0 119820p 0 119840p \{vdd\} 120340p \{vdd\} 120360p 0 150610p 0 150630p \{vdd\} \{150610p + t_wl_sae\} \{vdd\} \{150630p + t_wl_sae\} 0 238540p 0 238560p \{vdd\} 239060p \{vdd\} 239080p 0 244970p 0 244990p \{vdd\} \{244970p + t_wl_sae\} \{vdd\} \{244990p + t_wl_sae\} 0 253380p 0 253400p \{vdd\} 253900p \{vdd\} 253920p 0 259810p 0 259830p \{vdd\} \{259810p + t_wl_sae\} \{vdd\} \{259830p + t_wl_sae\} 0 268220p 0 268240p \{vdd\} 268740p \{vdd\} 268760p 0 279120p 0 279140p \{vdd\} 279640p \{vdd\} 279660p 0 285550p 0 285570p \{vdd\} \{285550p + t_wl_sae\} \{vdd\} \{285570p + t_wl_sae\} 0 288280p 0 288300p \{vdd\} 288800p \{vdd\} 288820p 0 292970p 0 292990p \{vdd\} \{292970p + t_wl_sae\} \{vdd\} \{292990p + t_wl_sae\} 0 300390p 0 300410p \{vdd\} \{300390p + t_wl_sae\} \{vdd\} \{300410p + t_wl_sae\} 0 310540p 0 310560p \{vdd\} 311060p \{vdd\} 311080p 0 322650p 0 322670p \{vdd\} \{322650p + t_wl_sae\} \{vdd\} \{322670p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 480 870 0 0 {name=l70 sig_type=std_logic lab=wl0}
C {devices/lab_pin.sym} 480 930 0 0 {name=l71 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 900 0 0 {name=Vwl1 value="pwl(0p 0 2840p 0 2860p \{vdd\} 3360p \{vdd\} 3380p 0 37570p 0 37590p \{vdd\} \{37570p + t_wl_sae\} \{vdd\} \{37590p + t_wl_sae\} 0 121560p 0 121580p \{vdd\} 122080p \{vdd\} 122100p 0 156290p 0 156310p \{vdd\} \{156290p + t_wl_sae\} \{vdd\} \{156310p + t_wl_sae\} 0 269960p 0 269980p \{vdd\} 270480p \{vdd\} 270500p 0 280860p 0 280880p \{vdd\} 281380p \{vdd\} 281400p 0 295700p 0 295720p \{vdd\} 296220p \{vdd\} 296240p 0 303120p 0 303140p \{vdd\} 303640p \{vdd\} 303660p 0 307810p 0 307830p \{vdd\} \{307810p + t_wl_sae\} \{vdd\} \{307830p + t_wl_sae\} 0 316970p 0 316990p \{vdd\} \{316970p + t_wl_sae\} \{vdd\} \{316990p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 600 870 0 0 {name=l72 sig_type=std_logic lab=wl1}
C {devices/lab_pin.sym} 600 930 0 0 {name=l73 sig_type=std_logic lab=0}
C {devices/vsource.sym} 720 900 0 0 {name=Vwl2 value="pwl(0p 0 4580p 0 4600p \{vdd\} 5100p \{vdd\} 5120p 0 43250p 0 43270p \{vdd\} \{43250p + t_wl_sae\} \{vdd\} \{43270p + t_wl_sae\} 0 123300p 0 123320p \{vdd\} 123820p \{vdd\} 123840p 0 161970p 0 161990p \{vdd\} \{161970p + t_wl_sae\} \{vdd\} \{161990p + t_wl_sae\} 0 271700p 0 271720p \{vdd\} 272220p \{vdd\} 272240p 0 276390p 0 276410p \{vdd\} \{276390p + t_wl_sae\} \{vdd\} \{276410p + t_wl_sae\} 0 312280p 0 312300p \{vdd\} 312800p \{vdd\} 312820p 0)" savecurrent=false}
C {devices/lab_pin.sym} 720 870 0 0 {name=l74 sig_type=std_logic lab=wl2}
C {devices/lab_pin.sym} 720 930 0 0 {name=l75 sig_type=std_logic lab=0}
C {devices/vsource.sym} 840 900 0 0 {name=Vwl3 value="pwl(0p 0 6320p 0 6340p \{vdd\} 6840p \{vdd\} 6860p 0 48930p 0 48950p \{vdd\} \{48930p + t_wl_sae\} \{vdd\} \{48950p + t_wl_sae\} 0 125040p 0 125060p \{vdd\} 125560p \{vdd\} 125580p 0 167650p 0 167670p \{vdd\} \{167650p + t_wl_sae\} \{vdd\} \{167670p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 840 870 0 0 {name=l76 sig_type=std_logic lab=wl3}
C {devices/lab_pin.sym} 840 930 0 0 {name=l77 sig_type=std_logic lab=0}
C {devices/vsource.sym} 960 900 0 0 {name=Vwl4 value="pwl(0p 0 8060p 0 8080p \{vdd\} 8580p \{vdd\} 8600p 0 54610p 0 54630p \{vdd\} \{54610p + t_wl_sae\} \{vdd\} \{54630p + t_wl_sae\} 0 126780p 0 126800p \{vdd\} 127300p \{vdd\} 127320p 0 173330p 0 173350p \{vdd\} \{173330p + t_wl_sae\} \{vdd\} \{173350p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 960 870 0 0 {name=l78 sig_type=std_logic lab=wl4}
C {devices/lab_pin.sym} 960 930 0 0 {name=l79 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1080 900 0 0 {name=Vwl5 value="pwl(0p 0 9800p 0 9820p \{vdd\} 10320p \{vdd\} 10340p 0 60290p 0 60310p \{vdd\} \{60290p + t_wl_sae\} \{vdd\} \{60310p + t_wl_sae\} 0 128520p 0 128540p \{vdd\} 129040p \{vdd\} 129060p 0 179010p 0 179030p \{vdd\} \{179010p + t_wl_sae\} \{vdd\} \{179030p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l80 sig_type=std_logic lab=wl5}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l81 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1200 900 0 0 {name=Vwl6 value="pwl(0p 0 11540p 0 11560p \{vdd\} 12060p \{vdd\} 12080p 0 65970p 0 65990p \{vdd\} \{65970p + t_wl_sae\} \{vdd\} \{65990p + t_wl_sae\} 0 130260p 0 130280p \{vdd\} 130780p \{vdd\} 130800p 0 184690p 0 184710p \{vdd\} \{184690p + t_wl_sae\} \{vdd\} \{184710p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l82 sig_type=std_logic lab=wl6}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l83 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1320 900 0 0 {name=Vwl7 value="pwl(0p 0 13280p 0 13300p \{vdd\} 13800p \{vdd\} 13820p 0 71650p 0 71670p \{vdd\} \{71650p + t_wl_sae\} \{vdd\} \{71670p + t_wl_sae\} 0 132000p 0 132020p \{vdd\} 132520p \{vdd\} 132540p 0 190370p 0 190390p \{vdd\} \{190370p + t_wl_sae\} \{vdd\} \{190390p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l84 sig_type=std_logic lab=wl7}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l85 sig_type=std_logic lab=0}
C {devices/vsource.sym} 0 1100 0 0 {name=Vwl8 value="pwl(0p 0 15020p 0 15040p \{vdd\} 15540p \{vdd\} 15560p 0 77330p 0 77350p \{vdd\} \{77330p + t_wl_sae\} \{vdd\} \{77350p + t_wl_sae\} 0 133740p 0 133760p \{vdd\} 134260p \{vdd\} 134280p 0 196050p 0 196070p \{vdd\} \{196050p + t_wl_sae\} \{vdd\} \{196070p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l86 sig_type=std_logic lab=wl8}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l87 sig_type=std_logic lab=0}
C {devices/vsource.sym} 120 1100 0 0 {name=Vwl9 value="pwl(0p 0 16760p 0 16780p \{vdd\} 17280p \{vdd\} 17300p 0 83010p 0 83030p \{vdd\} \{83010p + t_wl_sae\} \{vdd\} \{83030p + t_wl_sae\} 0 135480p 0 135500p \{vdd\} 136000p \{vdd\} 136020p 0 201730p 0 201750p \{vdd\} \{201730p + t_wl_sae\} \{vdd\} \{201750p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l88 sig_type=std_logic lab=wl9}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l89 sig_type=std_logic lab=0}
C {devices/vsource.sym} 240 1100 0 0 {name=Vwl10 value="pwl(0p 0 18500p 0 18520p \{vdd\} 19020p \{vdd\} 19040p 0 88690p 0 88710p \{vdd\} \{88690p + t_wl_sae\} \{vdd\} \{88710p + t_wl_sae\} 0 137220p 0 137240p \{vdd\} 137740p \{vdd\} 137760p 0 207410p 0 207430p \{vdd\} \{207410p + t_wl_sae\} \{vdd\} \{207430p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l90 sig_type=std_logic lab=wl10}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l91 sig_type=std_logic lab=0}
C {devices/vsource.sym} 360 1100 0 0 {name=Vwl11 value="pwl(0p 0 20240p 0 20260p \{vdd\} 20760p \{vdd\} 20780p 0 94370p 0 94390p \{vdd\} \{94370p + t_wl_sae\} \{vdd\} \{94390p + t_wl_sae\} 0 138960p 0 138980p \{vdd\} 139480p \{vdd\} 139500p 0 213090p 0 213110p \{vdd\} \{213090p + t_wl_sae\} \{vdd\} \{213110p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 360 1070 0 0 {name=l92 sig_type=std_logic lab=wl11}
C {devices/lab_pin.sym} 360 1130 0 0 {name=l93 sig_type=std_logic lab=0}
C {devices/vsource.sym} 480 1100 0 0 {name=Vwl12 value="pwl(0p 0 21980p 0 22000p \{vdd\} 22500p \{vdd\} 22520p 0 100050p 0 100070p \{vdd\} \{100050p + t_wl_sae\} \{vdd\} \{100070p + t_wl_sae\} 0 140700p 0 140720p \{vdd\} 141220p \{vdd\} 141240p 0 218770p 0 218790p \{vdd\} \{218770p + t_wl_sae\} \{vdd\} \{218790p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l94 sig_type=std_logic lab=wl12}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l95 sig_type=std_logic lab=0}
C {devices/vsource.sym} 600 1100 0 0 {name=Vwl13 value="pwl(0p 0 23720p 0 23740p \{vdd\} 24240p \{vdd\} 24260p 0 105730p 0 105750p \{vdd\} \{105730p + t_wl_sae\} \{vdd\} \{105750p + t_wl_sae\} 0 142440p 0 142460p \{vdd\} 142960p \{vdd\} 142980p 0 224450p 0 224470p \{vdd\} \{224450p + t_wl_sae\} \{vdd\} \{224470p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l96 sig_type=std_logic lab=wl13}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l97 sig_type=std_logic lab=0}
C {devices/vsource.sym} 720 1100 0 0 {name=Vwl14 value="pwl(0p 0 25460p 0 25480p \{vdd\} 25980p \{vdd\} 26000p 0 111410p 0 111430p \{vdd\} \{111410p + t_wl_sae\} \{vdd\} \{111430p + t_wl_sae\} 0 144180p 0 144200p \{vdd\} 144700p \{vdd\} 144720p 0 230130p 0 230150p \{vdd\} \{230130p + t_wl_sae\} \{vdd\} \{230150p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l98 sig_type=std_logic lab=wl14}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l99 sig_type=std_logic lab=0}
C {devices/vsource.sym} 840 1100 0 0 {name=Vwl15 value="pwl(0p 0 27200p 0 27220p \{vdd\} 27720p \{vdd\} 27740p 0 117090p 0 117110p \{vdd\} \{117090p + t_wl_sae\} \{vdd\} \{117110p + t_wl_sae\} 0 145920p 0 145940p \{vdd\} 146440p \{vdd\} 146460p 0 235810p 0 235830p \{vdd\} \{235810p + t_wl_sae\} \{vdd\} \{235830p + t_wl_sae\} 0 240280p 0 240300p \{vdd\} 240800p \{vdd\} 240820p 0 250650p 0 250670p \{vdd\} \{250650p + t_wl_sae\} \{vdd\} \{250670p + t_wl_sae\} 0 255120p 0 255140p \{vdd\} 255640p \{vdd\} 255660p 0 265490p 0 265510p \{vdd\} \{265490p + t_wl_sae\} \{vdd\} \{265510p + t_wl_sae\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l100 sig_type=std_logic lab=wl15}
C {devices/lab_pin.sym} 840 1130 0 0 {name=l101 sig_type=std_logic lab=0}
C {devices/vsource.sym} 960 1100 0 0 {name=Vwbl0 value="pwl(0p 0 2790p 0 2810p 1 3410p 1 3430p 0 6270p 0 6290p 1 6890p 1 6910p 0 9750p 0 9770p 1 10370p 1 10390p 0 13230p 0 13250p 1 13850p 1 13870p 0 16710p 0 16730p 1 17330p 1 17350p 0 20190p 0 20210p 1 20810p 1 20830p 0 23670p 0 23690p 1 24290p 1 24310p 0 27150p 0 27170p 1 27770p 1 27790p 0 119770p 0 119790p 1 120390p 1 120410p 0 123250p 0 123270p 1 123870p 1 123890p 0 126730p 0 126750p 1 127350p 1 127370p 0 130210p 0 130230p 1 130830p 1 130850p 0 133690p 0 133710p 1 134310p 1 134330p 0 137170p 0 137190p 1 137790p 1 137810p 0 140650p 0 140670p 1 141270p 1 141290p 0 144130p 0 144150p 1 144750p 1 144770p 0 240230p 0 240250p 1 240850p 1 240870p 0 253330p 0 253350p 1 253950p 1 253970p 0 269910p 0 269930p 1 270530p 1 270550p 0 279070p 0 279090p 1 279690p 1 279710p 0 295650p 0 295670p 1 296270p 1 296290p 0 310490p 0 310510p 1 311110p 1 311130p 0 312230p 0 312250p 1 312850p 1 312870p 0)" savecurrent=false}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l102 sig_type=std_logic lab=wbl0}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l103 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1080 1100 0 0 {name=Vwblb0 value="pwl(0p 0 1050p 0 1070p 1 1670p 1 1690p 0 4530p 0 4550p 1 5150p 1 5170p 0 8010p 0 8030p 1 8630p 1 8650p 0 11490p 0 11510p 1 12110p 1 12130p 0 14970p 0 14990p 1 15590p 1 15610p 0 18450p 0 18470p 1 19070p 1 19090p 0 21930p 0 21950p 1 22550p 1 22570p 0 25410p 0 25430p 1 26030p 1 26050p 0 121510p 0 121530p 1 122130p 1 122150p 0 124990p 0 125010p 1 125610p 1 125630p 0 128470p 0 128490p 1 129090p 1 129110p 0 131950p 0 131970p 1 132570p 1 132590p 0 135430p 0 135450p 1 136050p 1 136070p 0 138910p 0 138930p 1 139530p 1 139550p 0 142390p 0 142410p 1 143010p 1 143030p 0 145870p 0 145890p 1 146490p 1 146510p 0 238490p 0 238510p 1 239110p 1 239130p 0 255070p 0 255090p 1 255690p 1 255710p 0 268170p 0 268190p 1 268790p 1 268810p 0 271650p 0 271670p 1 272270p 1 272290p 0 280810p 0 280830p 1 281430p 1 281450p 0 288230p 0 288250p 1 288850p 1 288870p 0 303070p 0 303090p 1 303690p 1 303710p 0)" savecurrent=false}
C {devices/lab_pin.sym} 1080 1070 0 0 {name=l104 sig_type=std_logic lab=wblb0}
C {devices/lab_pin.sym} 1080 1130 0 0 {name=l105 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1200 1100 0 0 {name=Vwbl1 value="pwl(0p 0 1050p 0 1070p 1 1670p 1 1690p 0 4530p 0 4550p 1 5150p 1 5170p 0 8010p 0 8030p 1 8630p 1 8650p 0 11490p 0 11510p 1 12110p 1 12130p 0 14970p 0 14990p 1 15590p 1 15610p 0 18450p 0 18470p 1 19070p 1 19090p 0 21930p 0 21950p 1 22550p 1 22570p 0 25410p 0 25430p 1 26030p 1 26050p 0 121510p 0 121530p 1 122130p 1 122150p 0 124990p 0 125010p 1 125610p 1 125630p 0 128470p 0 128490p 1 129090p 1 129110p 0 131950p 0 131970p 1 132570p 1 132590p 0 135430p 0 135450p 1 136050p 1 136070p 0 138910p 0 138930p 1 139530p 1 139550p 0 142390p 0 142410p 1 143010p 1 143030p 0 145870p 0 145890p 1 146490p 1 146510p 0 238490p 0 238510p 1 239110p 1 239130p 0 255070p 0 255090p 1 255690p 1 255710p 0 268170p 0 268190p 1 268790p 1 268810p 0 271650p 0 271670p 1 272270p 1 272290p 0 280810p 0 280830p 1 281430p 1 281450p 0 288230p 0 288250p 1 288850p 1 288870p 0 303070p 0 303090p 1 303690p 1 303710p 0)" savecurrent=false}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l106 sig_type=std_logic lab=wbl1}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l107 sig_type=std_logic lab=0}
C {devices/vsource.sym} 1320 1100 0 0 {name=Vwblb1 value="pwl(0p 0 2790p 0 2810p 1 3410p 1 3430p 0 6270p 0 6290p 1 6890p 1 6910p 0 9750p 0 9770p 1 10370p 1 10390p 0 13230p 0 13250p 1 13850p 1 13870p 0 16710p 0 16730p 1 17330p 1 17350p 0 20190p 0 20210p 1 20810p 1 20830p 0 23670p 0 23690p 1 24290p 1 24310p 0 27150p 0 27170p 1 27770p 1 27790p 0 119770p 0 119790p 1 120390p 1 120410p 0 123250p 0 123270p 1 123870p 1 123890p 0 126730p 0 126750p 1 127350p 1 127370p 0 130210p 0 130230p 1 130830p 1 130850p 0 133690p 0 133710p 1 134310p 1 134330p 0 137170p 0 137190p 1 137790p 1 137810p 0 140650p 0 140670p 1 141270p 1 141290p 0 144130p 0 144150p 1 144750p 1 144770p 0 240230p 0 240250p 1 240850p 1 240870p 0 253330p 0 253350p 1 253950p 1 253970p 0 269910p 0 269930p 1 270530p 1 270550p 0 279070p 0 279090p 1 279690p 1 279710p 0 295650p 0 295670p 1 296270p 1 296290p 0 310490p 0 310510p 1 311110p 1 311130p 0 312230p 0 312250p 1 312850p 1 312870p 0)" savecurrent=false}
C {devices/lab_pin.sym} 1320 1070 0 0 {name=l108 sig_type=std_logic lab=wblb1}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l109 sig_type=std_logic lab=0}
C {sense_timing.sym} -600 1600 0 0 {name=timing}
C {devices/code_shown.sym} -600 1700 0 0 {name=models only_toplevel=false value=".model write_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12"}
C {devices/code_shown.sym} -600 1800 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
tran 10p 324280p
wrdata pattern.txt v(sae) v(pre_b) v(out0) v(outb0) v(out1) v(outb1) v(bl0) v(blb0) v(bl1) v(blb1) v(vdd)
.endc
"}
