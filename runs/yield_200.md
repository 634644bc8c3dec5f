# Calibration yield of 200 parts on the model

Made by `make yield-200 CONFIG=signoff/junctionref.toml` on revision 5d4158a. Each corner's parameters come from the model bench at that corner (the core from its extracted netlist, the other blocks from their schematics). The amplifier's mismatch comes from 20 seeded runs of the amplifier's nulls at the same corner, each taken against the corner's nominal run as an offset at 27 C, its drift, the trim step's gain error and the held null's own offset. A multivariate normal fitted to those 20 sets gives 200 parts (draw seed 7). Each part goes through the model's static calibration at 27 C and a sweep from -40 to 125 C in 5 C steps. The VREF window is 3% either side of the typical value, the nominal part's VREF at 27 C at tt on the model, 1.2000 V.

Only the amplifier's mismatch is drawn. The mismatch of the PNPs, the resistors and the PMOS bank is not in the model, so the VREF window and tempco figures here leave it out; the vref bench's seeded runs on transistors carry it.

| Corner | Parts meeting every limit | Residual misses | Window misses | Tempco misses | Stretch tempco misses |
|---|---|---|---|---|---|
| tt | 200 of 200 | 0 | 0 | 0 | 0 |
| slow_cold | 200 of 200 | 0 | 0 | 0 | 0 |
| fast_hot | 200 of 200 | 0 | 0 | 0 | 0 |

## tt

Mismatch terms from 20 seeded amplifier runs, each against the corner's nominal run (mean, sigma):

| Term | Mean | Sigma | Unit |
|---|---|---|---|
| offset | -0.0810 | 2.1565 | mV |
| offset_t1 | -0.0262 | 0.3851 | uV/C |
| trim_gain | -0.2353 | 4.8444 | % |
| offset_held | 0.0281 | 0.1147 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0628 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.5399 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.1640 V | 1.1921 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.2360 V | 1.2038 V | 0 |
| Box tempco | at most 75 ppm/C | 21.19 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 21.19 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 21 to 40, sigma 3.18.

Residual offset after calibration:

```
       0.000 to    0.100 mV      55 ###############################
       0.100 to    0.200 mV      71 ########################################
       0.200 to    0.300 mV      41 #######################
       0.300 to    0.400 mV      25 ##############
       0.400 to    0.500 mV       5 ###
       0.500 to    0.600 mV       3 ##
       0.600 to    0.700 mV       0 
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C  137 ########################################
       7.500 to   15.000 ppm/C   53 ###############
      15.000 to   22.500 ppm/C   10 ###
      22.500 to   30.000 ppm/C    0 
      30.000 to   37.500 ppm/C    0 
      37.500 to   45.000 ppm/C    0 
      45.000 to   52.500 ppm/C    0 
      52.500 to   60.000 ppm/C    0 
      60.000 to   67.500 ppm/C    0 
      67.500 to   75.000 ppm/C    0 
```

## slow_cold

Mismatch terms from 20 seeded amplifier runs, each against the corner's nominal run (mean, sigma):

| Term | Mean | Sigma | Unit |
|---|---|---|---|
| offset | -0.0717 | 2.1997 | mV |
| offset_t1 | -0.0164 | 0.4891 | uV/C |
| trim_gain | -0.2078 | 5.0556 | % |
| offset_held | 0.0291 | 0.1150 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0671 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.5756 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.1640 V | 1.1941 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.2360 V | 1.2074 V | 0 |
| Box tempco | at most 75 ppm/C | 24.99 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 24.99 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 20 to 39, sigma 3.90.

Residual offset after calibration:

```
       0.000 to    0.100 mV      53 #################################
       0.100 to    0.200 mV      65 ########################################
       0.200 to    0.300 mV      38 #######################
       0.300 to    0.400 mV      37 #######################
       0.400 to    0.500 mV       5 ###
       0.500 to    0.600 mV       2 #
       0.600 to    0.700 mV       0 
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C   98 ########################################
       7.500 to   15.000 ppm/C   81 #################################
      15.000 to   22.500 ppm/C   19 ########
      22.500 to   30.000 ppm/C    2 #
      30.000 to   37.500 ppm/C    0 
      37.500 to   45.000 ppm/C    0 
      45.000 to   52.500 ppm/C    0 
      52.500 to   60.000 ppm/C    0 
      60.000 to   67.500 ppm/C    0 
      67.500 to   75.000 ppm/C    0 
```

## fast_hot

Mismatch terms from 20 seeded amplifier runs, each against the corner's nominal run (mean, sigma):

| Term | Mean | Sigma | Unit |
|---|---|---|---|
| offset | -0.0917 | 2.1093 | mV |
| offset_t1 | -0.0197 | 0.3221 | uV/C |
| trim_gain | -0.2579 | 4.6209 | % |
| offset_held | 0.0271 | 0.1145 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0595 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.4901 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.1640 V | 1.1879 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.2360 V | 1.1989 V | 0 |
| Box tempco | at most 75 ppm/C | 28.78 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 28.78 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 23 to 39, sigma 3.18.

Residual offset after calibration:

```
       0.000 to    0.100 mV      69 ########################################
       0.100 to    0.200 mV      46 ###########################
       0.200 to    0.300 mV      47 ###########################
       0.300 to    0.400 mV      23 #############
       0.400 to    0.500 mV      15 #########
       0.500 to    0.600 mV       0 
       0.600 to    0.700 mV       0 
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C   87 ########################################
       7.500 to   15.000 ppm/C   80 #####################################
      15.000 to   22.500 ppm/C   29 #############
      22.500 to   30.000 ppm/C    4 ##
      30.000 to   37.500 ppm/C    0 
      37.500 to   45.000 ppm/C    0 
      45.000 to   52.500 ppm/C    0 
      52.500 to   60.000 ppm/C    0 
      60.000 to   67.500 ppm/C    0 
      67.500 to   75.000 ppm/C    0 
```
