Read SNM against NBTI stress time, extracted bit cell
=====================================================

Made by ``padra age --workers 6``, with 500 samples at each corner and stress time, run seed 10001 and 6 workers, on sram_cell.spice (from signoff extract). Each sample takes one mismatch draw of padra.engine, and each pull-up one path of traps drawn by padra.aging on a stream of its own, so a sample keeps its draws at every stress time and its shifts only grow with time. At each time the sample's read SNM is the lowest of XPU1 aged alone, XPU2 aged alone and both aged; stress time 0 is the fresh cell.

The pull-ups were aged by the model of nbti_65nm_sram_study.toml: 65 nm silicon figures applied to SKY130 as a stated scenario, not a calibration of the kit. The table below gives its shift at each stress time. Its source measured up to 10000 s (A 65 nm test structure for SRAM device variability and NBTI statistics, Fig. 14), so later times extrapolate both power laws.

===============  ===============  ===================  ==============  ==========================
stress time (s)  mean shift (mV)  sigma of shift (mV)  expected traps  against the source's times
===============  ===============  ===================  ==============  ==========================
1e2              12.74            11.65                2.39            within
6e2              20.31            14.71                3.81            within
1e3              23.19            15.72                4.35            within
1e4              42.20            21.20                7.92            within
1e5              76.79            28.60                14.42           extrapolated
1e6              139.74           38.58                26.24           extrapolated
1e7              254.28           52.04                47.75           extrapolated
1e8              462.71           70.20                86.89           extrapolated
===============  ===============  ===================  ==============  ==========================

1. Read SNM at each stress time
--------------------------------

The table below gives the read SNM of each corner at each stress time, and the aged-to-fresh ratio of its mean minus 3 sigma.

===========  ===============  =========  ==========  ===================  ============
corner       stress time (s)  mean (mV)  sigma (mV)  mean - 3 sigma (mV)  aged / fresh
===========  ===============  =========  ==========  ===================  ============
tt_1v80_27   0 (fresh)        359.695    19.329      301.707              1.0000
tt_1v80_27   1e2              358.647    19.330      300.656              0.9965
tt_1v80_27   6e2              357.930    19.386      299.772              0.9936
tt_1v80_27   1e3              357.652    19.384      299.499              0.9927
tt_1v80_27   1e4              355.830    19.341      297.808              0.9871
tt_1v80_27   1e5              352.146    19.352      294.089              0.9747
tt_1v80_27   1e6              344.789    19.416      286.542              0.9497
tt_1v80_27   1e7              327.219    20.201      266.616              0.8837
tt_1v80_27   1e8              279.714    23.965      207.820              0.6888
sf_1v62_125  0 (fresh)        258.616    19.053      201.457              1.0000
sf_1v62_125  1e2              257.115    19.147      199.673              0.9911
sf_1v62_125  6e2              256.111    19.182      198.565              0.9856
sf_1v62_125  1e3              255.726    19.264      197.935              0.9825
sf_1v62_125  1e4              253.203    19.373      195.083              0.9684
sf_1v62_125  1e5              248.223    19.655      189.259              0.9395
sf_1v62_125  1e6              238.171    19.987      178.209              0.8846
sf_1v62_125  1e7              216.044    21.759      150.766              0.7484
sf_1v62_125  1e8              161.780    26.048      83.637               0.4152
sf_1v98_125  0 (fresh)        277.620    20.631      215.729              1.0000
sf_1v98_125  1e2              276.347    20.627      214.466              0.9941
sf_1v98_125  6e2              275.496    20.584      213.744              0.9908
sf_1v98_125  1e3              275.163    20.583      213.413              0.9893
sf_1v98_125  1e4              273.021    20.675      210.995              0.9781
sf_1v98_125  1e5              268.968    20.954      206.105              0.9554
sf_1v98_125  1e6              260.909    21.156      197.439              0.9152
sf_1v98_125  1e7              243.774    22.146      177.336              0.8220
sf_1v98_125  1e8              203.351    24.812      128.914              0.5976
===========  ===============  =========  ==========  ===================  ============

2. Worst corner of the ratio
----------------------------

The table below names the corner of least aged-to-fresh ratio at each stress time after 0.

===============  ============  ============  =========================
stress time (s)  worst corner  aged / fresh  mean - 3 sigma there (mV)
===============  ============  ============  =========================
1e2              sf_1v62_125   0.9911        199.673
6e2              sf_1v62_125   0.9856        198.565
1e3              sf_1v62_125   0.9825        197.935
1e4              sf_1v62_125   0.9684        195.083
1e5              sf_1v62_125   0.9395        189.259
1e6              sf_1v62_125   0.8846        178.209
1e7              sf_1v62_125   0.7484        150.766
1e8              sf_1v62_125   0.4152        83.637
===============  ============  ============  =========================

3. Second method: the aged sigma from the pull-ups' sensitivities
------------------------------------------------------------------

At 10000 s the shift's sigma is 21.20 mV. The sensitivity S of each pull-up comes from the contribution runs of padra.contributions on the same netlist and corner (the figure's change per volt of delvto, one sigma of the kit's law up and down), taken on the lobe of lesser nominal read SNM. The linear aged sigma is sqrt(sigma_fresh^2 + sum of S^2 sigma_shift^2) with the fresh sigma of the samples above; the aging's own part, sqrt(sum of S^2 sigma_shift^2), is set beside two sampled figures: sqrt(sigma_aged^2 - sigma_fresh^2), and the sigma of each sample's change from its fresh read SNM. The mean's change is set beside -(sum of S) times the mean shift, 42.20 mV; every figure is in mV.

===========  ==============  ==================  ==================  ===================  ====================  ===========  =================  ==================  ==================  ===================  ============================
corner       lobe            S of XPU1 (per mV)  S of XPU2 (per mV)  mean change, linear  mean change, sampled  fresh sigma  linear aged sigma  sampled aged sigma  aging part, linear  aging part, sampled  sigma of the change, sampled
===========  ==============  ==================  ==================  ===================  ====================  ===========  =================  ==================  ==================  ===================  ============================
tt_1v80_27   read_snm_qb_mv  -0.0003             +0.0873             -3.673               -3.866                19.329       19.418             19.341              1.851               0.658                2.089
sf_1v62_125  read_snm_q_mv   +0.1228             -0.0007             -5.153               -5.413                19.053       19.230             19.373              2.603               3.508                2.998
sf_1v98_125  read_snm_q_mv   +0.1037             -0.0023             -4.278               -4.599                20.631       20.747             20.675              2.199               1.363                2.354
===========  ==============  ==================  ==================  ===================  ====================  ===========  =================  ==================  ==================  ===================  ============================

4. Cost
-------

The aged samples took 7317 s of ngspice CPU and 1310 s of wall time; the contribution runs 36 s of CPU and 8 s of wall time.

The plot age.png shows the mean and mean minus 3 sigma and the ratio against stress time, from the same run.
