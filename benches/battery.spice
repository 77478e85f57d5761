* the battery threshold on the harness's reset path, wired as in the top level; the bench drives vbat,
* bat_en and bat_sel0 to bat_sel2
xbattery vdd 0 nb_ptat en rst_n vr vbat bat_en bat_sel0 bat_sel1 bat_sel2 bat_ok vanbor_battery
cbat_ok bat_ok 0 20f
cbat_en bat_en 0 50f
cbat_sel0 bat_sel0 0 50f
cbat_sel1 bat_sel1 0 50f
cbat_sel2 bat_sel2 0 50f
