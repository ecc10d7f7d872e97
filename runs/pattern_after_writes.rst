Reads after writes on the extracted array
=========================================

The pattern bench's sequence (padra.pattern: the checkerboard pass, then the corner rows and the single writes and reads) run outside CI on the extracted sram_array (16 x 2) with one extracted sense_amp per column, the amplifier with its DL and DR precharge pfets, and the WL-to-SAE delay of 60 ps. Each run was made by `.venv/bin/python3 doc/pattern_delay.py` after `make all` and `signoff extract signoff/sram.toml sram_array sense_amp`, with the options given above its output. The corners at -40 C are those of runs/crossings.toml, with nominal passives. With `--samples 8` each run draws the kit's own mismatch models (its _mm sections) with `.option seed` 10001 to 10008. The swings are in mV at SAE's half swing, toward the value that each read should return.

1. Without mismatch, at 1.62 V and -40 C
----------------------------------------

``doc/pattern_delay.py --jobs 2 --corner ss_1v62_m40 60``::

    corner ss_1v62_m40; 86 bits a run; swing in mV toward the expected value, columns 0 and 1
    delay   seed   errors  first read, first half  first read, second half  other checkerboard  after writes
     60 ps      -       0   103.9  103.4             91.2   91.4              80.1                80.1
    errors over 1 runs: 0 of 86 bits

``doc/pattern_delay.py --jobs 2 --corner fs_1v62_m40 60``::

    corner fs_1v62_m40; 86 bits a run; swing in mV toward the expected value, columns 0 and 1
    delay   seed   errors  first read, first half  first read, second half  other checkerboard  after writes
     60 ps      -       0   106.4  106.3             93.9   93.6              82.0                82.1
    errors over 1 runs: 0 of 86 bits

2. With the kit's mismatch
--------------------------

``doc/pattern_delay.py --jobs 2 --corner tt_1v80_27 --samples 8 60``::

    corner tt_1v80_27; 86 bits a run; swing in mV toward the expected value, columns 0 and 1
    delay   seed   errors  first read, first half  first read, second half  other checkerboard  after writes
     60 ps  10001       0   161.0  141.4            132.4  152.8             103.9               105.5
     60 ps  10002       0   154.1  138.6            138.5  142.6             102.2               103.8
     60 ps  10003       0   174.9  154.5            135.4  138.2              99.1               117.6
     60 ps  10004       0   185.8  141.8            123.7  128.3             104.4               108.6
     60 ps  10005       0   146.3  151.0            152.0  130.7             106.0               114.9
     60 ps  10006       0   135.0  155.7            132.1  130.5              97.2               107.5
     60 ps  10007       0   148.6  163.6            142.2  147.7             108.1               118.7
     60 ps  10008       0   159.2  137.8            149.3  136.0             104.4               110.6
    errors over 8 runs: 0 of 688 bits

``doc/pattern_delay.py --jobs 2 --corner ss_1v62_125 --samples 8 60``::

    corner ss_1v62_125; 86 bits a run; swing in mV toward the expected value, columns 0 and 1
    delay   seed   errors  first read, first half  first read, second half  other checkerboard  after writes
     60 ps  10001       0    74.6   68.3             63.7   71.1              48.2                50.7
     60 ps  10002       0    70.4   66.6             67.3   65.2              49.0                49.7
     60 ps  10003       0    83.1   76.0             65.2   62.7              47.2                54.8
     60 ps  10004       0    89.4   68.4             58.7   56.9              46.3                51.1
     60 ps  10005       0    65.6   73.9             75.2   58.3              47.3                52.4
     60 ps  10006       0    58.9   76.7             63.6   58.1              46.3                47.8
     60 ps  10007       0    67.0   81.7             69.3   67.7              48.2                54.3
     60 ps  10008       0    73.4   66.2             73.5   61.2              46.3                53.7
    errors over 8 runs: 0 of 688 bits

Every bit of the 1376 read over the 16 samples came out right. The least swing of a sample lies between 46.3 and 49.0 mV at ss and between 97.2 and 108.1 mV at tt, in reads of the checkerboard pass that follow other reads.
