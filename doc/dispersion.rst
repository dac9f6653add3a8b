Trimmed threshold spread on transistors
=======================================

.. Written by make dispersion through benches/dispersion_record.py. Edit the generator, not this file.

The trim_mc bench ran 100 mismatch samples at tt (signoff's seed 20261, which CI does not use)
on the tree of 2bc52bd, the channel as signoff/egrix.toml builds it with every drawn block
extracted. Each sample is one pixel. The tester's set-up tunes VTH on the nominal pixel, the
search runs through the logic on transistors with one injection a decision, IB_TRIM is 8.79 nA
and the search charge is the target plus half of an LSB of 105.09 e- (1052.55 e-). The 95 %
interval of each sigma is the chi-square interval of the sample sigma.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - 95 % interval
   * - Trimmed spread (e- rms)
     - 31.2
     - 27.4 to 36.3
   * - Untrimmed spread (e- rms)
     - 375
     - 329 to 435
   * - Trimmed mean (e-)
     - 983.6
     - 
   * - Largest code magnitude
     - 10
     - 
   * - Pixels outside half an LSB of the target
     - 9 of 100
     - 
   * - Residual below the search charge (e-)
     - 5 to 135
     - 
   * - Step per code, mean (e-)
     - 102.1
     - 
   * - Step per code, relative spread (%)
     - 10.4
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
     - 1
     - 2
     - 7
     - 6
     - 11
     - 8
     - 8
     - 11
     - 10
     - 15
     - 4
     - 4
     - 3
     - 7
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
     - 1163.6
     - -2
     - 939.7
     - 111.9
     - 112.8
   * - 2
     - 968.2
     - 0
     - 947.9
     - 
     - 104.6
   * - 3
     - 1132.1
     - -1
     - 1033.2
     - 98.8
     - 19.3
   * - 4
     - 1220.8
     - -2
     - 982.7
     - 119.1
     - 69.9
   * - 5
     - 784.6
     - +2
     - 959.9
     - 87.6
     - 92.7
   * - 6
     - 1280.5
     - -3
     - 925.4
     - 118.4
     - 127.2
   * - 7
     - 1964.2
     - -8
     - 917.7
     - 130.8
     - 134.9
   * - 8
     - 1324.4
     - -3
     - 1018.1
     - 102.1
     - 34.4
   * - 9
     - 152.9
     - +7
     - 967.5
     - 116.4
     - 85.0
   * - 10
     - 1355.8
     - -3
     - 1034.1
     - 107.2
     - 18.4
   * - 11
     - 1069.0
     - -1
     - 966.9
     - 102.1
     - 85.7
   * - 12
     - 881.4
     - +1
     - 961.5
     - 80.1
     - 91.0
   * - 13
     - 1201.6
     - -2
     - 982.6
     - 109.5
     - 69.9
   * - 14
     - 1214.6
     - -2
     - 999.3
     - 107.7
     - 53.3
   * - 15
     - 1723.6
     - -6
     - 1047.4
     - 112.7
     - 5.2
   * - 16
     - 1285.5
     - -3
     - 962.3
     - 107.8
     - 90.3
   * - 17
     - 1259.9
     - -2
     - 1020.3
     - 119.8
     - 32.3
   * - 18
     - 362.1
     - +5
     - 965.1
     - 120.6
     - 87.5
   * - 19
     - 484.5
     - +5
     - 1016.5
     - 106.4
     - 36.1
   * - 20
     - 1034.7
     - 0
     - 1021.4
     - 
     - 31.1
   * - 21
     - 882.6
     - +1
     - 964.9
     - 82.4
     - 87.6
   * - 22
     - 935.0
     - +1
     - 1028.3
     - 93.3
     - 24.2
   * - 23
     - 700.2
     - +3
     - 1012.8
     - 104.2
     - 39.7
   * - 24
     - 1469.4
     - -4
     - 1014.6
     - 113.7
     - 38.0
   * - 25
     - 1324.0
     - -3
     - 1025.6
     - 99.5
     - 26.9
   * - 26
     - 1152.6
     - -1
     - 1045.3
     - 107.4
     - 7.3
   * - 27
     - 1188.2
     - -2
     - 976.6
     - 105.8
     - 76.0
   * - 28
     - 1984.5
     - -10
     - 988.4
     - 99.6
     - 64.2
   * - 29
     - 680.5
     - +3
     - 968.9
     - 96.1
     - 83.7
   * - 30
     - 1473.6
     - -5
     - 981.2
     - 98.5
     - 71.4
   * - 31
     - 770.2
     - +2
     - 955.6
     - 92.7
     - 96.9
   * - 32
     - 631.1
     - +4
     - 1044.1
     - 103.2
     - 8.5
   * - 33
     - 970.1
     - 0
     - 952.9
     - 
     - 99.7
   * - 34
     - 807.2
     - +2
     - 980.1
     - 86.5
     - 72.4
   * - 35
     - 1273.6
     - -3
     - 954.2
     - 106.5
     - 98.4
   * - 36
     - 1051.0
     - -1
     - 943.6
     - 107.4
     - 108.9
   * - 37
     - 583.1
     - +4
     - 983.8
     - 100.2
     - 68.8
   * - 38
     - 1377.8
     - -4
     - 973.6
     - 101.0
     - 79.0
   * - 39
     - 368.8
     - +6
     - 1002.9
     - 105.7
     - 49.6
   * - 40
     - 1017.2
     - 0
     - 999.2
     - 
     - 53.4
   * - 41
     - 479.1
     - +6
     - 1032.6
     - 92.3
     - 19.9
   * - 42
     - 1131.8
     - -1
     - 1023.9
     - 107.9
     - 28.7
   * - 43
     - 1100.4
     - -1
     - 998.8
     - 101.6
     - 53.8
   * - 44
     - 243.2
     - +7
     - 939.5
     - 99.5
     - 113.0
   * - 45
     - 712.7
     - +2
     - 931.2
     - 109.2
     - 121.3
   * - 46
     - 855.2
     - +1
     - 948.6
     - 93.5
     - 103.9
   * - 47
     - 404.0
     - +6
     - 1009.1
     - 100.8
     - 43.5
   * - 48
     - 1256.3
     - -3
     - 957.1
     - 99.7
     - 95.4
   * - 49
     - 761.7
     - +2
     - 950.2
     - 94.2
     - 102.4
   * - 50
     - 592.3
     - +4
     - 958.6
     - 91.6
     - 94.0
   * - 51
     - 1335.9
     - -3
     - 1022.8
     - 104.4
     - 29.8
   * - 52
     - 1555.8
     - -5
     - 1006.7
     - 109.8
     - 45.8
   * - 53
     - 463.2
     - +6
     - 1007.8
     - 90.8
     - 44.7
   * - 54
     - 426.4
     - +6
     - 1025.8
     - 99.9
     - 26.7
   * - 55
     - 888.6
     - +1
     - 972.8
     - 84.2
     - 79.8
   * - 56
     - 838.0
     - +2
     - 996.5
     - 79.2
     - 56.1
   * - 57
     - 1114.5
     - -1
     - 989.6
     - 124.9
     - 63.0
   * - 58
     - 616.2
     - +4
     - 1015.6
     - 99.8
     - 36.9
   * - 59
     - 963.8
     - 0
     - 944.0
     - 
     - 108.5
   * - 60
     - 759.1
     - +2
     - 960.0
     - 100.4
     - 92.6
   * - 61
     - 973.4
     - 0
     - 956.7
     - 
     - 95.9
   * - 62
     - 790.7
     - +2
     - 995.8
     - 102.5
     - 56.8
   * - 63
     - 884.8
     - +1
     - 968.2
     - 83.4
     - 84.3
   * - 64
     - 783.1
     - +2
     - 981.3
     - 99.1
     - 71.3
   * - 65
     - 771.6
     - +2
     - 968.0
     - 98.2
     - 84.6
   * - 66
     - 1232.5
     - -2
     - 1004.4
     - 114.0
     - 48.2
   * - 67
     - 1417.4
     - -4
     - 1001.9
     - 103.9
     - 50.7
   * - 68
     - 767.7
     - +2
     - 954.9
     - 93.6
     - 97.7
   * - 69
     - 1396.2
     - -4
     - 950.7
     - 111.4
     - 101.9
   * - 70
     - 937.0
     - +1
     - 1018.5
     - 81.6
     - 34.0
   * - 71
     - 422.2
     - +5
     - 950.8
     - 105.7
     - 101.8
   * - 72
     - 1246.4
     - -3
     - 943.0
     - 101.1
     - 109.5
   * - 73
     - 1561.9
     - -5
     - 987.2
     - 114.9
     - 65.3
   * - 74
     - 870.9
     - +1
     - 951.8
     - 80.9
     - 100.7
   * - 75
     - 783.0
     - +2
     - 983.3
     - 100.2
     - 69.3
   * - 76
     - 1232.4
     - -2
     - 1015.2
     - 108.6
     - 37.4
   * - 77
     - 656.9
     - +3
     - 966.8
     - 103.3
     - 85.7
   * - 78
     - 981.3
     - 0
     - 961.2
     - 
     - 91.3
   * - 79
     - 1266.9
     - -3
     - 956.3
     - 103.5
     - 96.2
   * - 80
     - 1428.0
     - -4
     - 952.1
     - 119.0
     - 100.4
   * - 81
     - 1536.2
     - -5
     - 962.3
     - 114.8
     - 90.2
   * - 82
     - 1511.4
     - -5
     - 957.2
     - 110.8
     - 95.4
   * - 83
     - 937.3
     - +1
     - 1036.0
     - 98.6
     - 16.6
   * - 84
     - 777.7
     - +2
     - 972.4
     - 97.3
     - 80.2
   * - 85
     - 1531.0
     - -5
     - 999.0
     - 106.4
     - 53.5
   * - 86
     - 824.1
     - +2
     - 1011.4
     - 93.6
     - 41.1
   * - 87
     - 352.8
     - +6
     - 979.4
     - 104.4
     - 73.1
   * - 88
     - 1065.3
     - 0
     - 1039.5
     - 
     - 13.0
   * - 89
     - 1601.6
     - -6
     - 996.6
     - 100.8
     - 56.0
   * - 90
     - 981.9
     - 0
     - 966.4
     - 
     - 86.1
   * - 91
     - 999.0
     - 0
     - 983.6
     - 
     - 69.0
   * - 92
     - 1348.8
     - -3
     - 1030.0
     - 106.3
     - 22.5
   * - 93
     - 839.3
     - +2
     - 1000.4
     - 80.5
     - 52.1
   * - 94
     - 654.2
     - +3
     - 951.9
     - 99.2
     - 100.7
   * - 95
     - 879.7
     - +1
     - 962.7
     - 83.1
     - 89.8
   * - 96
     - 350.7
     - +6
     - 965.1
     - 102.4
     - 87.4
   * - 97
     - 1119.0
     - -1
     - 1021.3
     - 97.7
     - 31.3
   * - 98
     - 1531.0
     - -5
     - 974.4
     - 111.3
     - 78.2
   * - 99
     - 1359.0
     - -4
     - 938.3
     - 105.2
     - 114.2
   * - 100
     - 1007.4
     - 0
     - 991.3
     - 
     - 61.2
