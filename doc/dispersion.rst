Trimmed threshold spread on transistors
=======================================

.. Written by make dispersion through benches/dispersion_record.py. Edit the generator, not this file.

The trim_mc bench ran 100 mismatch samples at tt (signoff's seed 20261, which CI does not use)
on the tree of 2c59f93, the channel as signoff/egrix.toml builds it with every drawn block
extracted. Each sample is one pixel. The tester's set-up tunes VTH on the nominal pixel, the
search runs through the logic on transistors with one injection a decision, IB_TRIM is 8.79 nA
and the search charge is the target plus half of an LSB of 114.08 e- (1057.04 e-). The 95 %
interval of each sigma is the chi-square interval of the sample sigma.

Sample 202610026 is left out of every figure below, because ngspice printed "Error: time
reversal (4.5075e-05->4.506821897e-05) in Icarus Shim VPI!" during its search and signoff voids
such a run, whatever it printed after.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - 95 % interval
   * - Trimmed spread (e- rms)
     - 36.8
     - 32.3 to 42.8
   * - Untrimmed spread (e- rms)
     - 439
     - 385 to 511
   * - Trimmed mean (e-)
     - 994.0
     - 
   * - Largest code magnitude
     - 9
     - 
   * - Pixels outside half an LSB of the target
     - 10 of 99
     - 
   * - Residual below the search charge (e-)
     - 3 to 164
     - 
   * - Step per code, mean (e-)
     - 112.5
     - 
   * - Step per code, relative spread (%)
     - 9.0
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
     - -9
     - -8
     - -7
     - -6
     - -5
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
   * - Pixels
     - 1
     - 2
     - 2
     - 2
     - 7
     - 4
     - 9
     - 12
     - 13
     - 6
     - 5
     - 5
     - 7
     - 9
     - 8
     - 5
     - 2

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
     - 918.8
     - +1
     - 1017.2
     - 98.4
     - 39.8
   * - 2
     - 1453.1
     - -4
     - 961.9
     - 122.8
     - 95.1
   * - 3
     - 1349.3
     - -3
     - 1041.2
     - 102.7
     - 15.9
   * - 4
     - 521.5
     - +4
     - 1015.3
     - 123.4
     - 41.7
   * - 5
     - 538.5
     - +5
     - 1029.4
     - 98.2
     - 27.6
   * - 6
     - 1759.1
     - -6
     - 1015.2
     - 124.0
     - 41.9
   * - 7
     - 2046.5
     - -8
     - 892.9
     - 144.2
     - 164.1
   * - 8
     - 1700.8
     - -6
     - 1053.6
     - 107.9
     - 3.4
   * - 9
     - 151.3
     - +6
     - 924.4
     - 128.9
     - 132.6
   * - 10
     - 1077.7
     - -1
     - 957.2
     - 120.5
     - 99.8
   * - 11
     - 1076.2
     - -1
     - 965.2
     - 111.1
     - 91.9
   * - 12
     - 1167.4
     - -2
     - 932.0
     - 117.7
     - 125.1
   * - 13
     - 1595.8
     - -5
     - 1025.9
     - 114.0
     - 31.1
   * - 14
     - 1234.0
     - -2
     - 999.5
     - 117.3
     - 57.6
   * - 15
     - 1017.0
     - 0
     - 998.3
     - 
     - 58.7
   * - 16
     - 688.8
     - +3
     - 1024.2
     - 111.8
     - 32.9
   * - 17
     - 1572.2
     - -5
     - 924.2
     - 129.6
     - 132.9
   * - 18
     - 556.9
     - +3
     - 935.8
     - 126.3
     - 121.2
   * - 19
     - 1205.1
     - -2
     - 976.2
     - 114.5
     - 80.9
   * - 20
     - 384.4
     - +6
     - 995.5
     - 101.9
     - 61.6
   * - 21
     - 1162.0
     - -2
     - 961.8
     - 100.1
     - 95.3
   * - 22
     - 1113.9
     - -1
     - 991.2
     - 122.7
     - 65.8
   * - 23
     - 1252.5
     - -2
     - 1029.8
     - 111.3
     - 27.3
   * - 24
     - 337.2
     - +5
     - 981.0
     - 128.7
     - 76.1
   * - 25
     - 1145.8
     - -1
     - 1032.0
     - 113.9
     - 25.1
   * - 26
     - 1284.7
     - -3
     - 944.2
     - 113.5
     - 112.9
   * - 27
     - 1809.6
     - -7
     - 1045.6
     - 109.1
     - 11.5
   * - 28
     - 485.1
     - +5
     - 1023.2
     - 107.6
     - 33.8
   * - 29
     - 1277.1
     - -3
     - 947.1
     - 110.0
     - 110.0
   * - 30
     - 723.3
     - +3
     - 1034.6
     - 103.8
     - 22.4
   * - 31
     - 302.3
     - +6
     - 1013.5
     - 118.5
     - 43.5
   * - 32
     - 589.8
     - +4
     - 1047.7
     - 114.5
     - 9.3
   * - 33
     - 1307.9
     - -3
     - 990.9
     - 105.7
     - 66.2
   * - 34
     - 1102.5
     - -1
     - 983.3
     - 119.2
     - 73.7
   * - 35
     - 682.2
     - +3
     - 1004.2
     - 107.3
     - 52.9
   * - 36
     - 1356.5
     - -3
     - 1022.4
     - 111.4
     - 34.7
   * - 37
     - 1161.9
     - -1
     - 1047.7
     - 114.3
     - 9.4
   * - 38
     - 1507.6
     - -5
     - 942.2
     - 113.1
     - 114.8
   * - 39
     - 475.6
     - +5
     - 1016.4
     - 108.2
     - 40.6
   * - 40
     - 449.1
     - +5
     - 961.7
     - 102.5
     - 95.3
   * - 41
     - 1905.0
     - -8
     - 1031.4
     - 109.2
     - 25.6
   * - 42
     - 730.0
     - +3
     - 1020.5
     - 96.8
     - 36.6
   * - 43
     - 694.8
     - +2
     - 934.6
     - 119.9
     - 122.5
   * - 44
     - 1072.1
     - -1
     - 946.7
     - 125.4
     - 110.4
   * - 45
     - 582.5
     - +4
     - 1043.1
     - 115.1
     - 13.9
   * - 46
     - 507.0
     - +4
     - 941.0
     - 108.5
     - 116.1
   * - 47
     - 480.7
     - +5
     - 992.8
     - 102.4
     - 64.3
   * - 48
     - 536.8
     - +4
     - 965.6
     - 107.2
     - 91.4
   * - 49
     - 1420.8
     - -4
     - 1001.8
     - 104.8
     - 55.3
   * - 50
     - 1182.7
     - -2
     - 956.6
     - 113.1
     - 100.4
   * - 51
     - 1103.0
     - -1
     - 972.9
     - 130.1
     - 84.1
   * - 52
     - 321.4
     - +7
     - 1017.2
     - 99.4
     - 39.9
   * - 53
     - 662.1
     - +3
     - 977.9
     - 105.3
     - 79.2
   * - 54
     - 832.5
     - +2
     - 1053.2
     - 110.3
     - 3.9
   * - 55
     - 1124.4
     - -1
     - 1027.4
     - 96.9
     - 29.6
   * - 56
     - 1297.0
     - -2
     - 1037.4
     - 129.8
     - 19.6
   * - 57
     - 553.8
     - +4
     - 995.8
     - 110.5
     - 61.3
   * - 58
     - 590.9
     - +4
     - 1002.6
     - 102.9
     - 54.4
   * - 59
     - 1207.9
     - -2
     - 959.8
     - 124.0
     - 97.2
   * - 60
     - 815.3
     - +2
     - 1029.4
     - 107.1
     - 27.7
   * - 61
     - 642.3
     - +3
     - 985.0
     - 114.2
     - 72.0
   * - 62
     - 951.4
     - +1
     - 1040.6
     - 89.3
     - 16.4
   * - 63
     - 318.8
     - +5
     - 930.3
     - 122.3
     - 126.7
   * - 64
     - 575.2
     - +4
     - 1005.1
     - 107.5
     - 51.9
   * - 65
     - 1371.0
     - -3
     - 1004.4
     - 122.2
     - 52.6
   * - 66
     - 1331.4
     - -3
     - 986.5
     - 115.0
     - 70.5
   * - 67
     - 1017.9
     - 0
     - 996.5
     - 
     - 60.6
   * - 68
     - 1223.4
     - -2
     - 994.0
     - 114.7
     - 63.1
   * - 69
     - 1538.3
     - -5
     - 1032.3
     - 101.2
     - 24.7
   * - 70
     - 1200.1
     - -2
     - 967.5
     - 116.3
     - 89.5
   * - 71
     - 1714.8
     - -7
     - 969.0
     - 106.5
     - 88.0
   * - 72
     - 2092.2
     - -9
     - 988.7
     - 122.6
     - 68.4
   * - 73
     - 1051.4
     - 0
     - 1033.8
     - 
     - 23.2
   * - 74
     - 828.4
     - +2
     - 1046.8
     - 109.2
     - 10.2
   * - 75
     - 1407.7
     - -4
     - 948.6
     - 114.8
     - 108.5
   * - 76
     - 1051.4
     - 0
     - 1034.8
     - 
     - 22.3
   * - 77
     - 1104.0
     - -1
     - 1001.4
     - 102.6
     - 55.6
   * - 78
     - 733.5
     - +2
     - 944.0
     - 105.3
     - 113.1
   * - 79
     - 879.9
     - +1
     - 978.4
     - 98.5
     - 78.6
   * - 80
     - 1250.1
     - -2
     - 996.8
     - 126.6
     - 60.2
   * - 81
     - 1558.3
     - -5
     - 957.3
     - 120.2
     - 99.7
   * - 82
     - 906.3
     - +1
     - 1013.0
     - 106.7
     - 44.0
   * - 83
     - 1354.2
     - -3
     - 1003.2
     - 117.0
     - 53.8
   * - 84
     - 1489.2
     - -4
     - 1025.3
     - 116.0
     - 31.7
   * - 85
     - 251.6
     - +6
     - 954.3
     - 117.1
     - 102.8
   * - 86
     - 434.1
     - +5
     - 996.4
     - 112.5
     - 60.6
   * - 87
     - 1573.5
     - -5
     - 923.6
     - 130.0
     - 133.5
   * - 88
     - 1134.3
     - -1
     - 1026.2
     - 108.1
     - 30.9
   * - 89
     - 1104.4
     - -1
     - 995.7
     - 108.8
     - 61.4
   * - 90
     - 340.3
     - +7
     - 1030.3
     - 98.6
     - 26.8
   * - 91
     - 1266.4
     - -2
     - 1034.8
     - 115.8
     - 22.2
   * - 92
     - 873.4
     - +1
     - 954.0
     - 80.6
     - 103.1
   * - 93
     - 1330.1
     - -3
     - 984.1
     - 115.3
     - 72.9
   * - 94
     - 318.6
     - +6
     - 1023.1
     - 117.4
     - 33.9
   * - 95
     - 993.2
     - 0
     - 972.7
     - 
     - 84.3
   * - 96
     - 1538.8
     - -5
     - 1012.2
     - 105.3
     - 44.9
   * - 97
     - 1082.0
     - -1
     - 956.0
     - 126.0
     - 101.0
   * - 98
     - 1060.4
     - 0
     - 1043.4
     - 
     - 13.7
   * - 99
     - 583.1
     - +4
     - 1002.4
     - 104.8
     - 54.7
