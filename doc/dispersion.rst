Trimmed threshold spread on transistors
=======================================

.. Written by make dispersion through benches/dispersion_record.py. Edit the generator, not this file.

The trim_mc bench ran 100 mismatch samples at tt (signoff's seed 20261, which CI does not use)
on the tree of 61aa526, the channel as signoff/egrix.toml builds it with every drawn block
extracted. Each sample is one pixel. The tester's set-up tunes VTH on the nominal pixel, the
search runs through the logic on transistors with one injection a decision, IB_TRIM is 8.79 nA
and the search charge is the target plus half of an LSB of 104.54 e- (1052.27 e-). The 95 %
interval of each sigma is the chi-square interval of the sample sigma.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - 95 % interval
   * - Trimmed spread (e- rms)
     - 32.4
     - 28.5 to 37.6
   * - Untrimmed spread (e- rms)
     - 381
     - 335 to 443
   * - Trimmed mean (e-)
     - 999.7
     - 
   * - Largest code magnitude
     - 10
     - 
   * - Pixels outside half an LSB of the target
     - 1 of 100
     - 
   * - Residual below the search charge (e-)
     - 1 to 113
     - 
   * - Step per code, mean (e-)
     - 101.5
     - 
   * - Step per code, relative spread (%)
     - 9.3
     - 
   * - Pixels out of range
     - 0
     - 
   * - Decision errors of the logic
     - 0
     - 

A pixel's step is its trimmed less its untrimmed threshold over its code, the mean step of the
units that its code sets, in its own electrons. The residual is how far below the search charge
the trimmed threshold lies, nominally between 0 and one LSB.

Codes
-----

.. list-table::
   :header-rows: 1

   * - Code
     - -10
     - -8
     - -7
     - -6
     - -4
     - -3
     - -2
     - -1
     - 0
     - +1
     - +2
     - +3
     - +4
     - +5
     - +6
     - +7
     - +8
   * - Pixels
     - 2
     - 1
     - 5
     - 1
     - 6
     - 7
     - 8
     - 9
     - 14
     - 5
     - 16
     - 7
     - 6
     - 8
     - 2
     - 2
     - 1

Pixels
------

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed (e-)
     - Code
     - Trimmed (e-)
     - Step (e-)
     - Residual (e-)
   * - 1
     - 1214.6
     - -2
     - 1016.1
     - 99.3
     - 36.2
   * - 2
     - 934.0
     - +1
     - 1014.9
     - 80.9
     - 37.4
   * - 3
     - 876.3
     - +2
     - 1045.0
     - 84.3
     - 7.3
   * - 4
     - 778.5
     - +2
     - 959.2
     - 90.3
     - 93.1
   * - 5
     - 1103.4
     - -1
     - 992.1
     - 111.3
     - 60.2
   * - 6
     - 507.6
     - +5
     - 1009.4
     - 100.3
     - 42.9
   * - 7
     - 1005.8
     - 0
     - 992.1
     - 
     - 60.2
   * - 8
     - 1027.2
     - 0
     - 1006.2
     - 
     - 46.1
   * - 9
     - 799.6
     - +2
     - 994.0
     - 97.2
     - 58.3
   * - 10
     - 1695.8
     - -7
     - 967.4
     - 104.1
     - 84.8
   * - 11
     - 785.5
     - +2
     - 960.4
     - 87.5
     - 91.9
   * - 12
     - 1095.6
     - -1
     - 987.7
     - 107.8
     - 64.5
   * - 13
     - 952.6
     - +1
     - 1035.9
     - 83.2
     - 16.4
   * - 14
     - 1246.7
     - -3
     - 958.8
     - 96.0
     - 93.5
   * - 15
     - 1360.1
     - -3
     - 1038.9
     - 107.1
     - 13.3
   * - 16
     - 981.9
     - 0
     - 961.9
     - 
     - 90.4
   * - 17
     - 982.2
     - 0
     - 964.4
     - 
     - 87.9
   * - 18
     - 299.1
     - +7
     - 996.2
     - 99.6
     - 56.1
   * - 19
     - 409.7
     - +5
     - 957.4
     - 109.5
     - 94.9
   * - 20
     - 1011.2
     - 0
     - 992.0
     - 
     - 60.3
   * - 21
     - 688.1
     - +4
     - 1040.0
     - 88.0
     - 12.3
   * - 22
     - 352.7
     - +6
     - 967.6
     - 102.5
     - 84.7
   * - 23
     - 452.5
     - +5
     - 961.3
     - 101.8
     - 90.9
   * - 24
     - 1161.2
     - -2
     - 957.4
     - 101.9
     - 94.9
   * - 25
     - 1205.8
     - -2
     - 969.7
     - 118.1
     - 82.5
   * - 26
     - 723.1
     - +3
     - 1024.2
     - 100.4
     - 28.1
   * - 27
     - 1686.8
     - -7
     - 957.6
     - 104.2
     - 94.7
   * - 28
     - 1721.2
     - -7
     - 994.6
     - 103.8
     - 57.7
   * - 29
     - 1327.3
     - -3
     - 1007.7
     - 106.5
     - 44.5
   * - 30
     - 1225.7
     - -2
     - 1020.4
     - 102.7
     - 31.9
   * - 31
     - 498.4
     - +5
     - 1041.2
     - 108.6
     - 11.1
   * - 32
     - 860.1
     - +2
     - 1048.2
     - 94.0
     - 4.1
   * - 33
     - 1385.5
     - -4
     - 974.3
     - 102.8
     - 78.0
   * - 34
     - 945.8
     - +1
     - 1031.7
     - 85.8
     - 20.6
   * - 35
     - 827.3
     - +2
     - 1022.6
     - 97.7
     - 29.6
   * - 36
     - 1045.4
     - 0
     - 1027.9
     - 
     - 24.3
   * - 37
     - 484.7
     - +5
     - 1007.1
     - 104.5
     - 45.1
   * - 38
     - 1556.0
     - -6
     - 959.4
     - 99.4
     - 92.9
   * - 39
     - 764.7
     - +2
     - 959.1
     - 97.2
     - 93.2
   * - 40
     - 1425.4
     - -4
     - 963.2
     - 115.6
     - 89.1
   * - 41
     - 396.5
     - +7
     - 1027.2
     - 90.1
     - 25.1
   * - 42
     - 1170.2
     - -1
     - 1047.8
     - 122.4
     - 4.5
   * - 43
     - 1038.8
     - 0
     - 1025.7
     - 
     - 26.6
   * - 44
     - 239.0
     - +6
     - 984.2
     - 124.2
     - 68.0
   * - 45
     - 621.8
     - +4
     - 1051.2
     - 107.4
     - 1.1
   * - 46
     - 1356.0
     - -3
     - 1049.8
     - 102.0
     - 2.4
   * - 47
     - 247.4
     - +8
     - 1029.9
     - 97.8
     - 22.3
   * - 48
     - 1665.5
     - -7
     - 962.8
     - 100.4
     - 89.4
   * - 49
     - 973.0
     - 0
     - 955.9
     - 
     - 96.4
   * - 50
     - 676.7
     - +3
     - 961.3
     - 94.8
     - 91.0
   * - 51
     - 963.5
     - +1
     - 1040.7
     - 77.2
     - 11.6
   * - 52
     - 1415.9
     - -4
     - 999.2
     - 104.2
     - 53.1
   * - 53
     - 849.0
     - +2
     - 1026.9
     - 89.0
     - 25.3
   * - 54
     - 661.0
     - +4
     - 1045.2
     - 96.0
     - 7.1
   * - 55
     - 1108.2
     - -1
     - 1002.3
     - 105.9
     - 50.0
   * - 56
     - 1243.0
     - -2
     - 1032.6
     - 105.2
     - 19.7
   * - 57
     - 987.4
     - 0
     - 967.8
     - 
     - 84.5
   * - 58
     - 687.9
     - +3
     - 976.9
     - 96.4
     - 75.3
   * - 59
     - 978.3
     - 0
     - 957.4
     - 
     - 94.8
   * - 60
     - 573.6
     - +5
     - 1031.7
     - 91.6
     - 20.6
   * - 61
     - 1177.2
     - -2
     - 938.9
     - 119.2
     - 113.4
   * - 62
     - 590.5
     - +5
     - 1035.1
     - 88.9
     - 17.1
   * - 63
     - 1067.5
     - -1
     - 963.3
     - 104.1
     - 89.0
   * - 64
     - 638.7
     - +4
     - 1045.4
     - 101.7
     - 6.8
   * - 65
     - 600.3
     - +4
     - 1027.1
     - 106.7
     - 25.2
   * - 66
     - 1036.5
     - 0
     - 1017.1
     - 
     - 35.2
   * - 67
     - 1234.4
     - -2
     - 1006.8
     - 113.8
     - 45.4
   * - 68
     - 810.2
     - +2
     - 1033.9
     - 111.9
     - 18.4
   * - 69
     - 1400.0
     - -4
     - 987.9
     - 103.0
     - 64.4
   * - 70
     - 1196.5
     - -2
     - 962.2
     - 117.2
     - 90.0
   * - 71
     - 521.9
     - +5
     - 980.0
     - 91.6
     - 72.3
   * - 72
     - 1066.5
     - -1
     - 959.6
     - 107.0
     - 92.7
   * - 73
     - 1260.7
     - -3
     - 951.2
     - 103.1
     - 101.0
   * - 74
     - 766.7
     - +2
     - 955.9
     - 94.6
     - 96.4
   * - 75
     - 864.9
     - +2
     - 1046.1
     - 90.6
     - 6.2
   * - 76
     - 2078.9
     - -10
     - 1026.5
     - 105.2
     - 25.8
   * - 77
     - 688.0
     - +3
     - 972.9
     - 94.9
     - 79.4
   * - 78
     - 1317.2
     - -3
     - 990.4
     - 108.9
     - 61.9
   * - 79
     - 870.1
     - +2
     - 1051.5
     - 90.7
     - 0.7
   * - 80
     - 1366.2
     - -4
     - 951.7
     - 103.6
     - 100.6
   * - 81
     - 1035.7
     - 0
     - 1010.7
     - 
     - 41.6
   * - 82
     - 819.4
     - +2
     - 1021.0
     - 100.8
     - 31.3
   * - 83
     - 750.4
     - +3
     - 1024.2
     - 91.2
     - 28.1
   * - 84
     - 525.8
     - +4
     - 959.5
     - 108.4
     - 92.7
   * - 85
     - 805.9
     - +2
     - 1008.6
     - 101.4
     - 43.6
   * - 86
     - 1125.4
     - -1
     - 1029.1
     - 96.3
     - 23.2
   * - 87
     - 769.2
     - +2
     - 968.3
     - 99.6
     - 84.0
   * - 88
     - 995.8
     - 0
     - 969.9
     - 
     - 82.4
   * - 89
     - 1143.7
     - -1
     - 1034.4
     - 109.3
     - 17.8
   * - 90
     - 747.2
     - +3
     - 1009.9
     - 87.6
     - 42.3
   * - 91
     - 1995.4
     - -10
     - 1016.3
     - 97.9
     - 36.0
   * - 92
     - 698.7
     - +3
     - 1018.0
     - 106.5
     - 34.2
   * - 93
     - 1085.9
     - -1
     - 970.5
     - 115.3
     - 81.8
   * - 94
     - 827.1
     - +2
     - 1048.2
     - 110.5
     - 4.1
   * - 95
     - 1751.7
     - -7
     - 965.5
     - 112.3
     - 86.8
   * - 96
     - 916.5
     - +1
     - 1028.7
     - 112.2
     - 23.5
   * - 97
     - 1028.2
     - 0
     - 1009.1
     - 
     - 43.1
   * - 98
     - 1928.4
     - -8
     - 1035.3
     - 111.6
     - 16.9
   * - 99
     - 1414.6
     - -4
     - 1000.0
     - 103.7
     - 52.2
   * - 100
     - 1312.4
     - -3
     - 981.9
     - 110.2
     - 70.4
