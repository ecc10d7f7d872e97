Characterisation of the schematic cells
=======================================

Made by ``padra characterise --workers 4``, with 500 samples at each corner, run seed 10001 and 4 workers. Mismatch is drawn by padra.engine from the kit's law, each device on its own.

1. sram_cell
------------

The figures of every corner are given in the table below. Its ngspice processes took 1718 s of CPU (429 ms a sample, model loads included) and 474 s of wall time.

Cell sram_cell, bench bitcell, netlist sram_cell.spice.

===========  =======  ===============  ========  =======  ==============  ==============  =====
corner       samples  figure           mean      sigma    mean - 3 sigma  mean + 3 sigma  CPU s
===========  =======  ===============  ========  =======  ==============  ==============  =====
tt_1v80_27   500      hold_snm_mv      697.785   15.918   650.030         745.540         205
tt_1v80_27   500      hold_snm_q_mv    711.515   21.473   647.096         775.934
tt_1v80_27   500      hold_snm_qb_mv   710.559   19.767   651.258         769.860
tt_1v80_27   500      read_snm_mv      359.516   20.756   297.249         421.783
tt_1v80_27   500      read_snm_q_mv    380.168   27.936   296.361         463.975
tt_1v80_27   500      read_snm_qb_mv   378.618   28.110   294.288         462.949
tt_1v80_27   500      read_ua          121.294   7.159    99.817          142.772
tt_1v80_27   500      sinm_ua          199.236   14.190   156.665         241.807
tt_1v80_27   500      svnm_mv          635.623   64.254   442.861         828.384
tt_1v80_27   500      write_margin_mv  657.223   42.380   530.082         784.363
tt_1v80_27   500      wti_ua           25.189    1.855    19.623          30.755
tt_1v80_27   500      wtv_mv           956.467   55.848   788.922         1124.011
ss_1v62_125  500      hold_snm_mv      638.339   13.450   597.989         678.689         186
ss_1v62_125  500      hold_snm_q_mv    651.907   18.956   595.039         708.774
ss_1v62_125  500      hold_snm_qb_mv   651.133   18.852   594.577         707.689
ss_1v62_125  500      read_snm_mv      359.715   19.748   300.472         418.959
ss_1v62_125  500      read_snm_q_mv    378.884   28.369   293.776         463.992
ss_1v62_125  500      read_snm_qb_mv   379.791   27.293   297.913         461.670
ss_1v62_125  500      read_ua          60.578    4.288    47.714          73.443
ss_1v62_125  500      sinm_ua          125.069   8.955    98.204          151.934
ss_1v62_125  500      svnm_mv          601.279   34.958   496.405         706.153
ss_1v62_125  500      write_margin_mv  457.220   42.372   330.105         584.336
ss_1v62_125  500      wti_ua           18.484    1.430    14.192          22.775
ss_1v62_125  500      wtv_mv           845.738   29.564   757.047         934.430
ff_1v98_m40  500      hold_snm_mv      724.995   18.191   670.423         779.568         248
ff_1v98_m40  500      hold_snm_q_mv    739.258   24.440   665.937         812.580
ff_1v98_m40  500      hold_snm_qb_mv   740.088   22.802   671.681         808.494
ff_1v98_m40  500      read_snm_mv      358.308   20.658   296.334         420.282
ff_1v98_m40  500      read_snm_q_mv    378.986   29.179   291.450         466.523
ff_1v98_m40  500      read_snm_qb_mv   380.234   30.053   290.076         470.393
ff_1v98_m40  500      read_ua          209.625   9.519    181.069         238.182
ff_1v98_m40  500      sinm_ua          276.541   21.661   211.558         341.524
ff_1v98_m40  500      svnm_mv          690.262   98.670   394.251         986.273
ff_1v98_m40  500      write_margin_mv  831.844   43.367   701.744         961.944
ff_1v98_m40  500      wti_ua           36.776    2.778    28.443          45.108
ff_1v98_m40  500      wtv_mv           1057.909  90.266   787.112         1328.706
sf_1v62_125  500      hold_snm_mv      576.087   17.481   523.644         628.530         190
sf_1v62_125  500      hold_snm_q_mv    590.724   22.132   524.327         657.120
sf_1v62_125  500      hold_snm_qb_mv   589.494   22.473   522.075         656.913
sf_1v62_125  500      read_snm_mv      257.478   21.046   194.341         320.615
sf_1v62_125  500      read_snm_q_mv    279.420   28.826   192.943         365.897
sf_1v62_125  500      read_snm_qb_mv   276.696   29.590   187.926         365.465
sf_1v62_125  500      read_ua          95.084    5.757    77.813          112.354
sf_1v62_125  500      sinm_ua          129.876   13.404   89.662          170.089
sf_1v62_125  500      svnm_mv          538.451   94.363   255.363         821.539
sf_1v62_125  500      write_margin_mv  670.984   42.610   543.154         798.814
sf_1v62_125  500      wti_ua           16.292    1.562    11.607          20.976
sf_1v62_125  500      wtv_mv           867.815   84.332   614.818         1120.811
sf_1v98_125  500      hold_snm_mv      648.209   19.210   590.579         705.838         231
sf_1v98_125  500      hold_snm_q_mv    661.515   23.499   591.018         732.012
sf_1v98_125  500      hold_snm_qb_mv   663.502   22.888   594.837         732.167
sf_1v98_125  500      read_snm_mv      278.012   21.651   213.059         342.965
sf_1v98_125  500      read_snm_q_mv    297.229   29.212   209.594         384.864
sf_1v98_125  500      read_snm_qb_mv   299.617   29.388   211.452         387.782
sf_1v98_125  500      read_ua          143.504   6.651    123.550         163.457
sf_1v98_125  500      sinm_ua          159.453   15.630   112.563         206.343
sf_1v98_125  500      svnm_mv          637.598   89.993   367.620         907.577
sf_1v98_125  500      write_margin_mv  860.226   41.820   734.766         985.686
sf_1v98_125  500      wti_ua           31.365    2.611    23.531          39.198
sf_1v98_125  500      wtv_mv           1067.317  80.771   825.005         1309.629
sf_1v62_m40  500      hold_snm_mv      564.148   17.145   512.712         615.583         227
sf_1v62_m40  500      hold_snm_q_mv    576.111   20.539   514.495         637.727
sf_1v62_m40  500      hold_snm_qb_mv   575.920   21.186   512.361         639.479
sf_1v62_m40  500      read_snm_mv      282.160   18.012   228.125         336.196
sf_1v62_m40  500      read_snm_q_mv    300.140   24.586   226.381         373.898
sf_1v62_m40  500      read_snm_qb_mv   299.347   25.656   222.379         376.314
sf_1v62_m40  500      read_ua          125.250   8.100    100.951         149.549
sf_1v62_m40  500      sinm_ua          188.305   16.109   139.978         236.633
sf_1v62_m40  500      svnm_mv          562.258   178.587  26.498          1098.017
sf_1v62_m40  500      write_margin_mv  700.470   41.334   576.469         824.470
sf_1v62_m40  500      wti_ua           10.666    5.048    -4.477          25.809
sf_1v62_m40  500      wtv_mv           838.938   168.587  333.177         1344.699
fs_1v62_125  500      hold_snm_mv      624.915   11.092   591.638         658.192         222
fs_1v62_125  500      hold_snm_q_mv    640.309   17.518   587.756         692.862
fs_1v62_125  500      hold_snm_qb_mv   637.362   17.762   584.076         690.648
fs_1v62_125  500      read_snm_mv      374.337   20.427   313.055         435.618
fs_1v62_125  500      read_snm_q_mv    397.536   28.602   311.731         483.340
fs_1v62_125  500      read_snm_qb_mv   393.945   30.724   301.772         486.118
fs_1v62_125  500      read_ua          66.155    4.791    51.783          80.527
fs_1v62_125  500      sinm_ua          135.361   9.248    107.617         163.104
fs_1v62_125  500      svnm_mv          664.309   33.214   564.666         763.952
fs_1v62_125  500      write_margin_mv  407.497   45.257   271.725         543.269
fs_1v62_125  500      wti_ua           26.072    1.944    20.240          31.905
fs_1v62_125  500      wtv_mv           777.243   25.762   699.957         854.530
fs_1v62_m40  500      hold_snm_mv      703.761   11.011   670.727         736.796         209
fs_1v62_m40  500      hold_snm_q_mv    716.081   16.951   665.227         766.935
fs_1v62_m40  500      hold_snm_qb_mv   717.715   16.990   666.744         768.687
fs_1v62_m40  500      read_snm_mv      394.817   21.283   330.969         458.666
fs_1v62_m40  500      read_snm_q_mv    413.566   29.567   324.864         502.269
fs_1v62_m40  500      read_snm_qb_mv   417.815   29.144   330.382         505.248
fs_1v62_m40  500      read_ua          87.408    7.041    66.285          108.531
fs_1v62_m40  500      sinm_ua          182.378   12.294   145.497         219.260
fs_1v62_m40  500      svnm_mv          662.453   28.420   577.192         747.713
fs_1v62_m40  500      write_margin_mv  442.406   42.084   316.154         568.658
fs_1v62_m40  500      wti_ua           19.700    1.961    13.817          25.583
fs_1v62_m40  500      wtv_mv           809.665   23.564   738.972         880.358
===========  =======  ===============  ========  =======  ==============  ==============  =====

Each row of the specification is judged at its worst corner in the table below, on mean minus (or plus) 3 sigma.

============  ===============  =====  ============  ============  =======  ======
row           figure           limit  worst corner  figure there  margin   status
============  ===============  =====  ============  ============  =======  ======
hold_snm      hold_snm_mv      200    sf_1v62_m40   512.712       312.712  met
read_snm      read_snm_mv      60     sf_1v62_125   194.341       134.341  met
write_margin  write_margin_mv  200    fs_1v62_125   271.725       71.725   met
============  ===============  =====  ============  ============  =======  ======

The pull-ups were aged by the model of nbti_65nm_sram_study.toml at 10000 s of stress, drawn for each device and sample apart from the mismatch. On SKY130 the model is a stated scenario, not a calibration of the kit. Each sample took the lowest read SNM of XPU1 aged alone, XPU2 aged alone and both aged, and the table below sets it beside the fresh read SNM. read_snm_aged is a stretch row, printed and not held.

===========  =====================  ====================  ==============
corner       fresh, mean - 3 sigma  aged, mean - 3 sigma  change of mean
===========  =====================  ====================  ==============
tt_1v80_27   297.249                293.345               -3.893
ss_1v62_125  300.472                296.495               -4.214
ff_1v98_m40  296.334                293.120               -2.945
sf_1v62_125  194.341                189.313               -5.339
sf_1v98_125  213.059                208.089               -4.637
sf_1v62_m40  228.125                217.733               -9.630
fs_1v62_125  313.055                310.459               -2.357
fs_1v62_m40  330.969                325.961               -4.682
===========  =====================  ====================  ==============

2. sense_amp
------------

The figures of every corner are given in the table below. Its ngspice processes took 10281 s of CPU (2570 ms a sample, model loads included) and 2662 s of wall time.

Cell sense_amp, bench sense, netlist sense_amp.spice.

===========  =======  =================  ======  =====  ==============  ==============  =====
corner       samples  figure             mean    sigma  mean - 3 sigma  mean + 3 sigma  CPU s
===========  =======  =================  ======  =====  ==============  ==============  =====
tt_1v80_27   500      offset_mv          0.336   5.220  -15.324         15.996          1325
tt_1v80_27   500      resolution_bl_ns   0.388   0.007  0.368           0.408
tt_1v80_27   500      resolution_blb_ns  0.388   0.007  0.366           0.410
tt_1v80_27   500      resolution_ns      0.392   0.006  0.374           0.410
ss_1v62_125  500      offset_mv          0.361   5.741  -16.861         17.583          1182
ss_1v62_125  500      resolution_bl_ns   0.617   0.012  0.580           0.654
ss_1v62_125  500      resolution_blb_ns  0.617   0.012  0.580           0.654
ss_1v62_125  500      resolution_ns      0.623   0.011  0.590           0.657
ff_1v98_m40  500      offset_mv          -0.060  4.856  -14.627         14.507          1498
ff_1v98_m40  500      resolution_bl_ns   0.260   0.004  0.247           0.272
ff_1v98_m40  500      resolution_blb_ns  0.260   0.004  0.247           0.272
ff_1v98_m40  500      resolution_ns      0.262   0.004  0.250           0.273
sf_1v62_125  500      offset_mv          -0.001  5.344  -16.032         16.030          1200
sf_1v62_125  500      resolution_bl_ns   0.516   0.011  0.483           0.550
sf_1v62_125  500      resolution_blb_ns  0.515   0.012  0.480           0.550
sf_1v62_125  500      resolution_ns      0.522   0.010  0.491           0.552
sf_1v98_125  500      offset_mv          -0.017  5.010  -15.046         15.012          1189
sf_1v98_125  500      resolution_bl_ns   0.377   0.006  0.358           0.396
sf_1v98_125  500      resolution_blb_ns  0.377   0.007  0.357           0.397
sf_1v98_125  500      resolution_ns      0.380   0.006  0.363           0.398
sf_1v62_m40  500      offset_mv          0.425   5.099  -14.872         15.722          1356
sf_1v62_m40  500      resolution_bl_ns   0.516   0.016  0.468           0.565
sf_1v62_m40  500      resolution_blb_ns  0.516   0.018  0.462           0.571
sf_1v62_m40  500      resolution_ns      0.526   0.015  0.480           0.572
fs_1v62_125  500      offset_mv          -0.181  5.386  -16.338         15.976          1199
fs_1v62_125  500      resolution_bl_ns   0.505   0.009  0.479           0.532
fs_1v62_125  500      resolution_blb_ns  0.506   0.009  0.478           0.534
fs_1v62_125  500      resolution_ns      0.510   0.008  0.485           0.535
fs_1v62_m40  500      offset_mv          0.296   5.180  -15.244         15.836          1332
fs_1v62_m40  500      resolution_bl_ns   0.439   0.009  0.412           0.466
fs_1v62_m40  500      resolution_blb_ns  0.438   0.009  0.412           0.465
fs_1v62_m40  500      resolution_ns      0.443   0.008  0.420           0.467
===========  =======  =================  ======  =====  ==============  ==============  =====

Each row of the specification is judged at its worst corner in the table below, on mean minus (or plus) 3 sigma.

=============  =============  =========  ============  =================  ======  ======
row            figure         limit      worst corner  figure there       margin  status
=============  =============  =========  ============  =================  ======  ======
sa_offset      offset_mv      -30 to 30  ss_1v62_125   -16.861 to 17.583  12.417  met
sa_resolution  resolution_ns  1          ss_1v62_125   0.657              0.343   met
=============  =============  =========  ============  =================  ======  ======
