Characterisation of the schematic cells
=======================================

Made by ``padra characterise --workers 6``, with 500 samples at each corner, run seed 10001 and 6 workers. Mismatch is drawn by padra.engine from the kit's law, each device on its own.

1. sram_cell
------------

The figures of every corner are given in the table below. Its ngspice processes took 1666 s of CPU (416 ms a sample, model loads included) and 321 s of wall time.

Cell sram_cell, bench bitcell, netlist sram_cell.spice.

===========  =======  ===============  ========  =======  ==============  ==============  =====
corner       samples  figure           mean      sigma    mean - 3 sigma  mean + 3 sigma  CPU s
===========  =======  ===============  ========  =======  ==============  ==============  =====
tt_1v80_27   500      hold_snm_mv      697.785   15.918   650.030         745.540         200
tt_1v80_27   500      read_snm_mv      359.516   20.756   297.249         421.783
tt_1v80_27   500      read_ua          121.294   7.159    99.817          142.772
tt_1v80_27   500      sinm_ua          199.236   14.190   156.665         241.807
tt_1v80_27   500      svnm_mv          635.623   64.254   442.861         828.384
tt_1v80_27   500      write_margin_mv  657.223   42.380   530.082         784.363
tt_1v80_27   500      wti_ua           25.189    1.855    19.623          30.755
tt_1v80_27   500      wtv_mv           956.467   55.848   788.922         1124.011
ss_1v62_125  500      hold_snm_mv      638.339   13.450   597.989         678.689         179
ss_1v62_125  500      read_snm_mv      359.715   19.748   300.472         418.959
ss_1v62_125  500      read_ua          60.578    4.288    47.714          73.443
ss_1v62_125  500      sinm_ua          125.069   8.955    98.204          151.934
ss_1v62_125  500      svnm_mv          601.279   34.958   496.405         706.153
ss_1v62_125  500      write_margin_mv  457.220   42.372   330.105         584.336
ss_1v62_125  500      wti_ua           18.484    1.430    14.192          22.775
ss_1v62_125  500      wtv_mv           845.738   29.564   757.047         934.430
ff_1v98_m40  500      hold_snm_mv      724.995   18.191   670.423         779.568         226
ff_1v98_m40  500      read_snm_mv      358.308   20.658   296.334         420.282
ff_1v98_m40  500      read_ua          209.625   9.519    181.069         238.182
ff_1v98_m40  500      sinm_ua          276.541   21.661   211.558         341.524
ff_1v98_m40  500      svnm_mv          690.262   98.670   394.251         986.273
ff_1v98_m40  500      write_margin_mv  831.844   43.367   701.744         961.944
ff_1v98_m40  500      wti_ua           36.776    2.778    28.443          45.108
ff_1v98_m40  500      wtv_mv           1057.909  90.266   787.112         1328.706
sf_1v62_125  500      hold_snm_mv      576.087   17.481   523.644         628.530         185
sf_1v62_125  500      read_snm_mv      257.478   21.046   194.341         320.615
sf_1v62_125  500      read_ua          95.084    5.757    77.813          112.354
sf_1v62_125  500      sinm_ua          129.876   13.404   89.662          170.089
sf_1v62_125  500      svnm_mv          538.451   94.363   255.363         821.539
sf_1v62_125  500      write_margin_mv  670.984   42.610   543.154         798.814
sf_1v62_125  500      wti_ua           16.292    1.562    11.607          20.976
sf_1v62_125  500      wtv_mv           867.815   84.332   614.818         1120.811
sf_1v98_125  500      hold_snm_mv      648.209   19.210   590.579         705.838         233
sf_1v98_125  500      read_snm_mv      278.012   21.651   213.059         342.965
sf_1v98_125  500      read_ua          143.504   6.651    123.550         163.457
sf_1v98_125  500      sinm_ua          159.453   15.630   112.563         206.343
sf_1v98_125  500      svnm_mv          637.598   89.993   367.620         907.577
sf_1v98_125  500      write_margin_mv  860.226   41.820   734.766         985.686
sf_1v98_125  500      wti_ua           31.365    2.611    23.531          39.198
sf_1v98_125  500      wtv_mv           1067.317  80.771   825.005         1309.629
sf_1v62_m40  500      hold_snm_mv      564.148   17.145   512.712         615.583         228
sf_1v62_m40  500      read_snm_mv      282.160   18.012   228.125         336.196
sf_1v62_m40  500      read_ua          125.250   8.100    100.951         149.549
sf_1v62_m40  500      sinm_ua          188.305   16.109   139.978         236.633
sf_1v62_m40  500      svnm_mv          562.258   178.587  26.498          1098.017
sf_1v62_m40  500      write_margin_mv  700.470   41.334   576.469         824.470
sf_1v62_m40  500      wti_ua           10.666    5.048    -4.477          25.809
sf_1v62_m40  500      wtv_mv           838.938   168.587  333.177         1344.699
fs_1v62_125  500      hold_snm_mv      624.915   11.092   591.638         658.192         197
fs_1v62_125  500      read_snm_mv      374.337   20.427   313.055         435.618
fs_1v62_125  500      read_ua          66.155    4.791    51.783          80.527
fs_1v62_125  500      sinm_ua          135.361   9.248    107.617         163.104
fs_1v62_125  500      svnm_mv          664.309   33.214   564.666         763.952
fs_1v62_125  500      write_margin_mv  407.497   45.257   271.725         543.269
fs_1v62_125  500      wti_ua           26.072    1.944    20.240          31.905
fs_1v62_125  500      wtv_mv           777.243   25.762   699.957         854.530
fs_1v62_m40  500      hold_snm_mv      703.761   11.011   670.727         736.796         218
fs_1v62_m40  500      read_snm_mv      394.817   21.283   330.969         458.666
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

The figures of every corner are given in the table below. Its ngspice processes took 12250 s of CPU (3062 ms a sample, model loads included) and 2190 s of wall time.

Cell sense_amp, bench sense, netlist sense_amp.spice.

===========  =======  =============  ======  =====  ==============  ==============  =====
corner       samples  figure         mean    sigma  mean - 3 sigma  mean + 3 sigma  CPU s
===========  =======  =============  ======  =====  ==============  ==============  =====
tt_1v80_27   500      offset_mv      -0.425  4.518  -13.978         13.128          1697
tt_1v80_27   500      resolution_ns  0.315   0.005  0.300           0.331
ss_1v62_125  500      offset_mv      -0.078  5.163  -15.567         15.411          1538
ss_1v62_125  500      resolution_ns  0.509   0.008  0.486           0.532
ff_1v98_m40  500      offset_mv      0.001   3.912  -11.736         11.738          1716
ff_1v98_m40  500      resolution_ns  0.201   0.003  0.192           0.209
sf_1v62_125  500      offset_mv      0.069   4.548  -13.574         13.712          1408
sf_1v62_125  500      resolution_ns  0.430   0.008  0.405           0.455
sf_1v98_125  500      offset_mv      -0.044  4.157  -12.515         12.427          1399
sf_1v98_125  500      resolution_ns  0.303   0.004  0.290           0.316
sf_1v62_m40  500      offset_mv      -0.278  4.573  -13.996         13.440          1489
sf_1v62_m40  500      resolution_ns  0.492   0.016  0.445           0.539
fs_1v62_125  500      offset_mv      0.253   4.441  -13.069         13.575          1403
fs_1v62_125  500      resolution_ns  0.406   0.005  0.391           0.421
fs_1v62_m40  500      offset_mv      0.063   4.392  -13.112         13.238          1600
fs_1v62_m40  500      resolution_ns  0.368   0.006  0.350           0.386
===========  =======  =============  ======  =====  ==============  ==============  =====

Each row of the specification is judged at its worst corner in the table below, on mean minus (or plus) 3 sigma.

=============  =============  =========  ============  =================  ======  ======
row            figure         limit      worst corner  figure there       margin  status
=============  =============  =========  ============  =================  ======  ======
sa_offset      offset_mv      -30 to 30  ss_1v62_125   -15.567 to 15.411  14.433  met
sa_resolution  resolution_ns  1          ss_1v62_125   0.532              0.468   met
=============  =============  =========  ============  =================  ======  ======
