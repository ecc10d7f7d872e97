Characterisation of the extracted cells
=======================================

Made by ``padra characterise --extracted --workers 5 --signoff-values /tmp/values_full.csv``, with 500 samples at each corner, run seed 10001 and 5 workers. Mismatch is drawn by padra.engine from the kit's law, each device on its own.

1. sram_cell
------------

The figures of every corner are given in the table below. Its ngspice processes took 1122 s of CPU (281 ms a sample, model loads included) and 232 s of wall time.

Cell sram_cell, bench bitcell, netlist sram_cell.spice.

===========  =======  ===============  ========  =======  ==============  ==============  =====
corner       samples  figure           mean      sigma    mean - 3 sigma  mean + 3 sigma  CPU s
===========  =======  ===============  ========  =======  ==============  ==============  =====
tt_1v80_27   500      hold_snm_mv      697.290   16.029   649.203         745.377         147
tt_1v80_27   500      hold_snm_q_mv    710.172   19.985   650.216         770.127
tt_1v80_27   500      hold_snm_qb_mv   710.986   21.665   645.990         775.982
tt_1v80_27   500      read_snm_mv      359.695   19.329   301.707         417.684
tt_1v80_27   500      read_snm_q_mv    379.932   28.160   295.453         464.412
tt_1v80_27   500      read_snm_qb_mv   379.444   28.191   294.870         464.018
tt_1v80_27   500      read_ua          120.881   6.856    100.313         141.449
tt_1v80_27   500      sinm_ua          199.896   13.815   158.452         241.341
tt_1v80_27   500      svnm_mv          634.904   63.145   445.470         824.338
tt_1v80_27   500      write_margin_mv  654.901   43.832   523.406         786.395
tt_1v80_27   500      wti_ua           25.258    1.978    19.323          31.193
tt_1v80_27   500      wtv_mv           957.392   55.500   790.891         1123.894
ss_1v62_125  500      hold_snm_mv      636.546   13.747   595.305         677.786         128
ss_1v62_125  500      hold_snm_q_mv    651.264   19.706   592.146         710.383
ss_1v62_125  500      hold_snm_qb_mv   651.005   20.472   589.589         712.421
ss_1v62_125  500      read_snm_mv      358.238   20.546   296.601         419.875
ss_1v62_125  500      read_snm_q_mv    380.790   28.937   293.978         467.602
ss_1v62_125  500      read_snm_qb_mv   378.011   29.762   288.724         467.297
ss_1v62_125  500      read_ua          60.087    4.318    47.132          73.041
ss_1v62_125  500      sinm_ua          124.942   9.521    96.379          153.506
ss_1v62_125  500      svnm_mv          598.101   37.698   485.006         711.196
ss_1v62_125  500      write_margin_mv  457.547   42.139   331.131         583.963
ss_1v62_125  500      wti_ua           18.621    1.393    14.443          22.799
ss_1v62_125  500      wtv_mv           847.478   31.396   753.290         941.666
ff_1v98_m40  500      hold_snm_mv      725.382   18.152   670.927         779.837         152
ff_1v98_m40  500      hold_snm_q_mv    740.207   22.654   672.245         808.168
ff_1v98_m40  500      hold_snm_qb_mv   739.199   23.662   668.213         810.186
ff_1v98_m40  500      read_snm_mv      358.762   19.705   299.649         417.876
ff_1v98_m40  500      read_snm_q_mv    379.242   27.143   297.814         460.671
ff_1v98_m40  500      read_snm_qb_mv   379.016   29.187   291.456         466.577
ff_1v98_m40  500      read_ua          210.374   9.825    180.900         239.849
ff_1v98_m40  500      sinm_ua          275.599   20.592   213.823         337.375
ff_1v98_m40  500      svnm_mv          689.836   95.914   402.094         977.578
ff_1v98_m40  500      write_margin_mv  829.679   42.338   702.664         956.694
ff_1v98_m40  500      wti_ua           36.673    2.542    29.046          44.299
ff_1v98_m40  500      wtv_mv           1058.194  87.842   794.666         1321.721
sf_1v62_125  500      hold_snm_mv      576.399   17.022   525.332         627.467         124
sf_1v62_125  500      hold_snm_q_mv    589.296   21.789   523.928         654.665
sf_1v62_125  500      hold_snm_qb_mv   590.469   21.290   526.600         654.337
sf_1v62_125  500      read_snm_mv      258.616   19.053   201.457         315.774
sf_1v62_125  500      read_snm_q_mv    279.066   28.218   194.411         363.721
sf_1v62_125  500      read_snm_qb_mv   279.077   28.353   194.017         364.138
sf_1v62_125  500      read_ua          94.415    5.762    77.128          111.701
sf_1v62_125  500      sinm_ua          131.145   13.065   91.949          170.340
sf_1v62_125  500      svnm_mv          540.023   91.140   266.605         813.442
sf_1v62_125  500      write_margin_mv  666.371   42.083   540.121         792.621
sf_1v62_125  500      wti_ua           16.322    1.528    11.737          20.907
sf_1v62_125  500      wtv_mv           867.328   81.948   621.484         1113.173
sf_1v98_125  500      hold_snm_mv      649.723   18.792   593.348         706.098         156
sf_1v98_125  500      hold_snm_q_mv    663.081   22.698   594.988         731.174
sf_1v98_125  500      hold_snm_qb_mv   663.995   23.247   594.253         733.736
sf_1v98_125  500      read_snm_mv      277.620   20.631   215.729         339.512
sf_1v98_125  500      read_snm_q_mv    296.695   29.502   208.190         385.200
sf_1v98_125  500      read_snm_qb_mv   299.460   28.560   213.778         385.141
sf_1v98_125  500      read_ua          144.124   6.681    124.081         164.168
sf_1v98_125  500      sinm_ua          159.048   14.846   114.509         203.586
sf_1v98_125  500      svnm_mv          641.650   91.732   366.454         916.845
sf_1v98_125  500      write_margin_mv  858.730   42.633   730.831         986.630
sf_1v98_125  500      wti_ua           31.199    2.717    23.047          39.352
sf_1v98_125  500      wtv_mv           1062.850  83.467   812.448         1313.251
sf_1v62_m40  500      hold_snm_mv      562.913   16.671   512.901         612.925         161
sf_1v62_m40  500      hold_snm_q_mv    576.307   22.101   510.003         642.611
sf_1v62_m40  500      hold_snm_qb_mv   575.221   21.114   511.878         638.564
sf_1v62_m40  500      read_snm_mv      281.167   18.180   226.628         335.706
sf_1v62_m40  500      read_snm_q_mv    300.499   26.136   222.089         378.908
sf_1v62_m40  500      read_snm_qb_mv   299.637   26.272   220.821         378.453
sf_1v62_m40  500      read_ua          125.355   7.413    103.116         147.594
sf_1v62_m40  500      sinm_ua          188.416   16.513   138.876         237.955
sf_1v62_m40  500      svnm_mv          557.791   181.575  13.067          1102.515
sf_1v62_m40  500      write_margin_mv  695.629   42.469   568.222         823.037
sf_1v62_m40  500      wti_ua           10.707    5.042    -4.418          25.833
sf_1v62_m40  500      wtv_mv           847.205   171.979  331.268         1363.142
fs_1v62_125  500      hold_snm_mv      625.040   11.080   591.800         658.280         129
fs_1v62_125  500      hold_snm_q_mv    637.552   17.519   584.994         690.109
fs_1v62_125  500      hold_snm_qb_mv   639.685   17.502   587.178         692.192
fs_1v62_125  500      read_snm_mv      375.552   18.773   319.233         431.871
fs_1v62_125  500      read_snm_q_mv    394.804   27.746   311.566         478.041
fs_1v62_125  500      read_snm_qb_mv   396.950   28.180   312.411         481.488
fs_1v62_125  500      read_ua          65.907    4.469    52.499          79.315
fs_1v62_125  500      sinm_ua          136.759   9.625    107.885         165.633
fs_1v62_125  500      svnm_mv          667.288   30.035   577.184         757.392
fs_1v62_125  500      write_margin_mv  406.043   43.205   276.427         535.659
fs_1v62_125  500      wti_ua           26.009    1.878    20.374          31.645
fs_1v62_125  500      wtv_mv           774.885   24.915   700.139         849.631
fs_1v62_m40  500      hold_snm_mv      703.538   11.204   669.925         737.151         123
fs_1v62_m40  500      hold_snm_q_mv    717.721   17.577   664.991         770.452
fs_1v62_m40  500      hold_snm_qb_mv   715.687   16.774   665.366         766.008
fs_1v62_m40  500      read_snm_mv      395.939   21.402   331.733         460.144
fs_1v62_m40  500      read_snm_q_mv    417.308   28.128   332.925         501.692
fs_1v62_m40  500      read_snm_qb_mv   413.105   28.748   326.861         499.348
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

The sign-off's 20-sample figures are set beside Padra's 500-sample figures in the table below. The spread is the standard deviation of the difference of the two estimates of mean minus (or plus) 3 sigma, and they agree when they differ by at most 3 spreads.

============  ===========  ========  =======  ======  ===================  =====
row           corner       sign-off  padra    spread  difference / spread  agree
============  ===========  ========  =======  ======  ===================  =====
hold_snm      ss_1v62_125  592.559   595.305  7.503   +0.37                yes
hold_snm      ss_1v62_125  682.915   677.786  7.503   -0.68                yes
hold_snm      sf_1v62_125  518.437   525.332  9.290   +0.74                yes
hold_snm      sf_1v62_125  634.303   627.467  9.290   -0.74                yes
hold_snm      sf_1v62_m40  504.715   512.901  9.098   +0.90                yes
hold_snm      sf_1v62_m40  620.492   612.925  9.098   -0.83                yes
hold_snm      fs_1v62_125  598.648   591.800  6.047   -1.13                yes
hold_snm      fs_1v62_125  655.769   658.280  6.047   +0.42                yes
hold_snm      fs_1v62_m40  675.524   669.925  6.115   -0.92                yes
hold_snm      fs_1v62_m40  736.325   737.151  6.115   +0.14                yes
read_snm      tt_1v80_27   300.276   301.707  10.549  +0.14                yes
read_snm      tt_1v80_27   428.555   417.684  10.549  -1.03                yes
read_snm      ss_1v62_125  301.549   296.601  11.213  -0.44                yes
read_snm      ss_1v62_125  426.919   419.875  11.213  -0.63                yes
read_snm      ff_1v98_m40  299.910   299.649  10.754  -0.02                yes
read_snm      ff_1v98_m40  427.488   417.876  10.754  -0.89                yes
read_snm      sf_1v62_125  200.895   201.457  10.398  +0.05                yes
read_snm      sf_1v62_125  328.934   315.774  10.398  -1.27                yes
read_snm      sf_1v98_125  215.899   215.729  11.259  -0.02                yes
read_snm      sf_1v98_125  349.501   339.512  11.259  -0.89                yes
read_snm      sf_1v62_m40  228.429   226.628  9.922   -0.18                yes
read_snm      sf_1v62_m40  345.735   335.706  9.922   -1.01                yes
read_snm      fs_1v62_125  317.130   319.233  10.246  +0.21                yes
read_snm      fs_1v62_125  445.612   431.871  10.246  -1.34                yes
read_snm      fs_1v62_m40  338.677   331.733  11.680  -0.59                yes
read_snm      fs_1v62_m40  466.277   460.144  11.680  -0.53                yes
write_margin  tt_1v80_27   499.241   523.406  23.922  +1.01                yes
write_margin  tt_1v80_27   804.624   786.395  23.922  -0.76                yes
write_margin  ss_1v62_125  303.798   331.131  22.998  +1.19                yes
write_margin  ss_1v62_125  605.946   583.963  22.998  -0.96                yes
write_margin  ff_1v98_m40  675.616   702.664  23.107  +1.17                yes
write_margin  ff_1v98_m40  980.487   956.694  23.107  -1.03                yes
write_margin  sf_1v62_125  512.168   540.121  22.968  +1.22                yes
write_margin  sf_1v62_125  810.119   792.621  22.968  -0.76                yes
write_margin  sf_1v98_125  703.315   730.831  23.268  +1.18                yes
write_margin  sf_1v98_125  1009.254  986.630  23.268  -0.97                yes
write_margin  sf_1v62_m40  549.897   568.222  23.178  +0.79                yes
write_margin  sf_1v62_m40  840.132   823.037  23.178  -0.74                yes
write_margin  fs_1v62_125  247.957   276.427  23.580  +1.21                yes
write_margin  fs_1v62_125  559.394   535.659  23.580  -1.01                yes
write_margin  fs_1v62_m40  291.470   313.680  23.552  +0.94                yes
write_margin  fs_1v62_m40  587.776   572.607  23.552  -0.64                yes
============  ===========  ========  =======  ======  ===================  =====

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

2. sense_amp
------------

The figures of every corner are given in the table below. Its ngspice processes took 8727 s of CPU (2182 ms a sample, model loads included) and 1762 s of wall time.

Cell sense_amp, bench sense, netlist sense_amp.spice.

===========  =======  =================  ======  =====  ==============  ==============  =====
corner       samples  figure             mean    sigma  mean - 3 sigma  mean + 3 sigma  CPU s
===========  =======  =================  ======  =====  ==============  ==============  =====
tt_1v80_27   500      offset_mv          0.198   5.443  -16.132         16.528          1108
tt_1v80_27   500      resolution_bl_ns   0.529   0.010  0.499           0.559
tt_1v80_27   500      resolution_blb_ns  0.528   0.009  0.500           0.557
tt_1v80_27   500      resolution_ns      0.534   0.008  0.508           0.559
ss_1v62_125  500      offset_mv          -0.050  5.702  -17.155         17.055          1012
ss_1v62_125  500      resolution_bl_ns   0.839   0.016  0.790           0.888
ss_1v62_125  500      resolution_blb_ns  0.839   0.017  0.788           0.889
ss_1v62_125  500      resolution_ns      0.846   0.015  0.802           0.891
ff_1v98_m40  500      offset_mv          0.059   5.290  -15.812         15.930          1328
ff_1v98_m40  500      resolution_bl_ns   0.348   0.005  0.332           0.365
ff_1v98_m40  500      resolution_blb_ns  0.348   0.005  0.333           0.363
ff_1v98_m40  500      resolution_ns      0.351   0.005  0.337           0.365
sf_1v62_125  500      offset_mv          0.387   5.782  -16.960         17.734          1028
sf_1v62_125  500      resolution_bl_ns   0.676   0.015  0.632           0.720
sf_1v62_125  500      resolution_blb_ns  0.675   0.013  0.637           0.714
sf_1v62_125  500      resolution_ns      0.683   0.012  0.648           0.718
sf_1v98_125  500      offset_mv          -0.102  6.046  -18.241         18.037          1055
sf_1v98_125  500      resolution_bl_ns   0.493   0.008  0.470           0.517
sf_1v98_125  500      resolution_blb_ns  0.493   0.008  0.469           0.517
sf_1v98_125  500      resolution_ns      0.497   0.007  0.476           0.518
sf_1v62_m40  500      offset_mv          0.328   6.508  -19.197         19.853          1133
sf_1v62_m40  500      resolution_bl_ns   0.693   0.023  0.625           0.762
sf_1v62_m40  500      resolution_blb_ns  0.693   0.022  0.627           0.759
sf_1v62_m40  500      resolution_ns      0.706   0.019  0.648           0.763
fs_1v62_125  500      offset_mv          -0.634  5.477  -17.066         15.798          982
fs_1v62_125  500      resolution_bl_ns   0.695   0.013  0.656           0.734
fs_1v62_125  500      resolution_blb_ns  0.696   0.013  0.657           0.735
fs_1v62_125  500      resolution_ns      0.701   0.012  0.664           0.737
fs_1v62_m40  500      offset_mv          -0.499  6.946  -21.337         20.339          1081
fs_1v62_m40  500      resolution_bl_ns   0.639   0.014  0.598           0.680
fs_1v62_m40  500      resolution_blb_ns  0.640   0.014  0.598           0.682
fs_1v62_m40  500      resolution_ns      0.646   0.013  0.608           0.685
===========  =======  =================  ======  =====  ==============  ==============  =====

Each row of the specification is judged at its worst corner in the table below, on mean minus (or plus) 3 sigma.

=============  =============  =========  ============  =================  ======  ======
row            figure         limit      worst corner  figure there       margin  status
=============  =============  =========  ============  =================  ======  ======
sa_offset      offset_mv      -30 to 30  fs_1v62_m40   -21.337 to 20.339  8.663   met
sa_resolution  resolution_ns  1          ss_1v62_125   0.891              0.109   met
=============  =============  =========  ============  =================  ======  ======

The sign-off's 20-sample figures are set beside Padra's 500-sample figures in the table below. The spread is the standard deviation of the difference of the two estimates of mean minus (or plus) 3 sigma, and they agree when they differ by at most 3 spreads.

=============  ===========  ========  =======  ======  ===================  =====
row            corner       sign-off  padra    spread  difference / spread  agree
=============  ===========  ========  =======  ======  ===================  =====
sa_offset      tt_1v80_27   -13.547   -16.132  2.971   -0.87                yes
sa_offset      tt_1v80_27   15.497    16.528   2.971   +0.35                yes
sa_offset      ss_1v62_125  -13.971   -17.155  3.112   -1.02                yes
sa_offset      ss_1v62_125  16.021    17.055   3.112   +0.33                yes
sa_offset      ff_1v98_m40  -12.786   -15.812  2.887   -1.05                yes
sa_offset      ff_1v98_m40  14.786    15.930   2.887   +0.40                yes
sa_offset      sf_1v62_125  -14.035   -16.960  3.156   -0.93                yes
sa_offset      sf_1v62_125  16.035    17.734   3.156   +0.54                yes
sa_offset      sf_1v98_125  -13.990   -18.241  3.300   -1.29                yes
sa_offset      sf_1v98_125  15.890    18.037   3.300   +0.65                yes
sa_offset      sf_1v62_m40  -14.039   -19.197  3.552   -1.45                yes
sa_offset      sf_1v62_m40  16.389    19.853   3.552   +0.98                yes
sa_offset      fs_1v62_125  -13.693   -17.066  2.989   -1.13                yes
sa_offset      fs_1v62_125  15.693    15.798   2.989   +0.04                yes
sa_offset      fs_1v62_m40  -14.401   -21.337  3.791   -1.83                yes
sa_offset      fs_1v62_m40  17.001    20.339   3.791   +0.88                yes
sa_resolution  ss_1v62_125  0.798     0.802    0.008   +0.38                yes
sa_resolution  ss_1v62_125  0.887     0.891    0.008   +0.55                yes
=============  ===========  ========  =======  ======  ===================  =====
