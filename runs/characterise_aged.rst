Characterisation of the extracted cells
=======================================

Made by ``padra characterise --extracted --cells sram_cell --workers 6 --report runs/characterise_aged.rst``, with 500 samples at each corner, run seed 10001 and 6 workers. Mismatch is drawn by padra.engine from the kit's law, each device on its own.

1. sram_cell
------------

The figures of every corner are given in the table below. Its ngspice processes took 1600 s of CPU (400 ms a sample, model loads included) and 300 s of wall time.

Cell sram_cell, bench bitcell, netlist sram_cell.spice.

===========  =======  ===============  ========  =======  ==============  ==============  =====
corner       samples  figure           mean      sigma    mean - 3 sigma  mean + 3 sigma  CPU s
===========  =======  ===============  ========  =======  ==============  ==============  =====
tt_1v80_27   500      hold_snm_mv      697.290   16.029   649.203         745.377         191
tt_1v80_27   500      read_snm_mv      359.695   19.329   301.707         417.684
tt_1v80_27   500      read_ua          120.881   6.856    100.313         141.449
tt_1v80_27   500      sinm_ua          199.896   13.815   158.452         241.341
tt_1v80_27   500      svnm_mv          634.904   63.145   445.470         824.338
tt_1v80_27   500      write_margin_mv  654.901   43.832   523.406         786.395
tt_1v80_27   500      wti_ua           25.258    1.978    19.323          31.193
tt_1v80_27   500      wtv_mv           957.392   55.500   790.891         1123.894
ss_1v62_125  500      hold_snm_mv      636.546   13.747   595.305         677.786         179
ss_1v62_125  500      read_snm_mv      358.238   20.546   296.601         419.875
ss_1v62_125  500      read_ua          60.087    4.318    47.132          73.041
ss_1v62_125  500      sinm_ua          124.942   9.521    96.379          153.506
ss_1v62_125  500      svnm_mv          598.101   37.698   485.006         711.196
ss_1v62_125  500      write_margin_mv  457.547   42.139   331.131         583.963
ss_1v62_125  500      wti_ua           18.621    1.393    14.443          22.799
ss_1v62_125  500      wtv_mv           847.478   31.396   753.290         941.666
ff_1v98_m40  500      hold_snm_mv      725.382   18.152   670.927         779.837         225
ff_1v98_m40  500      read_snm_mv      358.762   19.705   299.649         417.876
ff_1v98_m40  500      read_ua          210.374   9.825    180.900         239.849
ff_1v98_m40  500      sinm_ua          275.599   20.592   213.823         337.375
ff_1v98_m40  500      svnm_mv          689.836   95.914   402.094         977.578
ff_1v98_m40  500      write_margin_mv  829.679   42.338   702.664         956.694
ff_1v98_m40  500      wti_ua           36.673    2.542    29.046          44.299
ff_1v98_m40  500      wtv_mv           1058.194  87.842   794.666         1321.721
sf_1v62_125  500      hold_snm_mv      576.399   17.022   525.332         627.467         186
sf_1v62_125  500      read_snm_mv      258.616   19.053   201.457         315.774
sf_1v62_125  500      read_ua          94.415    5.762    77.128          111.701
sf_1v62_125  500      sinm_ua          131.145   13.065   91.949          170.340
sf_1v62_125  500      svnm_mv          540.023   91.140   266.605         813.442
sf_1v62_125  500      write_margin_mv  666.371   42.083   540.121         792.621
sf_1v62_125  500      wti_ua           16.322    1.528    11.737          20.907
sf_1v62_125  500      wtv_mv           867.328   81.948   621.484         1113.173
sf_1v98_125  500      hold_snm_mv      649.723   18.792   593.348         706.098         220
sf_1v98_125  500      read_snm_mv      277.620   20.631   215.729         339.512
sf_1v98_125  500      read_ua          144.124   6.681    124.081         164.168
sf_1v98_125  500      sinm_ua          159.048   14.846   114.509         203.586
sf_1v98_125  500      svnm_mv          641.650   91.732   366.454         916.845
sf_1v98_125  500      write_margin_mv  858.730   42.633   730.831         986.630
sf_1v98_125  500      wti_ua           31.199    2.717    23.047          39.352
sf_1v98_125  500      wtv_mv           1062.850  83.467   812.448         1313.251
sf_1v62_m40  500      hold_snm_mv      562.913   16.671   512.901         612.925         198
sf_1v62_m40  500      read_snm_mv      281.167   18.180   226.628         335.706
sf_1v62_m40  500      read_ua          125.355   7.413    103.116         147.594
sf_1v62_m40  500      sinm_ua          188.416   16.513   138.876         237.955
sf_1v62_m40  500      svnm_mv          557.791   181.575  13.067          1102.515
sf_1v62_m40  500      write_margin_mv  695.629   42.469   568.222         823.037
sf_1v62_m40  500      wti_ua           10.707    5.042    -4.418          25.833
sf_1v62_m40  500      wtv_mv           847.205   171.979  331.268         1363.142
fs_1v62_125  500      hold_snm_mv      625.040   11.080   591.800         658.280         203
fs_1v62_125  500      read_snm_mv      375.552   18.773   319.233         431.871
fs_1v62_125  500      read_ua          65.907    4.469    52.499          79.315
fs_1v62_125  500      sinm_ua          136.759   9.625    107.885         165.633
fs_1v62_125  500      svnm_mv          667.288   30.035   577.184         757.392
fs_1v62_125  500      write_margin_mv  406.043   43.205   276.427         535.659
fs_1v62_125  500      wti_ua           26.009    1.878    20.374          31.645
fs_1v62_125  500      wtv_mv           774.885   24.915   700.139         849.631
fs_1v62_m40  500      hold_snm_mv      703.538   11.204   669.925         737.151         198
fs_1v62_m40  500      read_snm_mv      395.939   21.402   331.733         460.144
fs_1v62_m40  500      read_ua          87.515    7.188    65.950          109.079
fs_1v62_m40  500      sinm_ua          181.236   12.573   143.518         218.955
fs_1v62_m40  500      svnm_mv          658.743   27.342   576.717         740.768
fs_1v62_m40  500      write_margin_mv  443.144   43.154   313.680         572.607
fs_1v62_m40  500      wti_ua           19.886    1.841    14.364          25.408
fs_1v62_m40  500      wtv_mv           811.471   22.886   742.815         880.128
===========  =======  ===============  ========  =======  ==============  ==============  =====

Each row of the specification is judged at its worst corner in the table below, on mean minus (or plus) 3 sigma.

============  ===============  =====  ============  ============  =======  ======
row           figure           limit  worst corner  figure there  margin   status
============  ===============  =====  ============  ============  =======  ======
hold_snm      hold_snm_mv      200    sf_1v62_m40   512.901       312.901  met
read_snm      read_snm_mv      60     sf_1v62_125   201.457       141.457  met
write_margin  write_margin_mv  200    fs_1v62_125   276.427       76.427   met
============  ===============  =====  ============  ============  =======  ======

The pull-ups were aged by the model of nbti_65nm_sram_study.toml at 10000 s of stress, drawn for each device and sample apart from the mismatch. On SKY130 the model is a stated scenario, not a calibration of the kit. Each sample took the lowest read SNM of XPU1 aged alone, XPU2 aged alone and both aged, and the table below sets it beside the fresh read SNM. read_snm_aged is a stretch row, printed and not held.

===========  =====================  ====================  ==============
corner       fresh, mean - 3 sigma  aged, mean - 3 sigma  change of mean
===========  =====================  ====================  ==============
tt_1v80_27   301.707                297.808               -3.866
ss_1v62_125  296.601                292.842               -4.223
ff_1v98_m40  299.649                296.568               -2.896
sf_1v62_125  201.457                195.083               -5.413
sf_1v98_125  215.729                210.995               -4.599
sf_1v62_m40  226.628                216.199               -9.835
fs_1v62_125  319.233                316.824               -2.413
fs_1v62_m40  331.733                326.421               -4.727
===========  =====================  ====================  ==============
