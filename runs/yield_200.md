# Calibration yield of 200 parts on the model

Made by `make yield-200 CONFIG=signoff/junctionref.toml` on revision 6c4696a. Each corner's parameters come from the model bench at that corner (the core from its extracted netlist, the other blocks from their schematics). The amplifier's mismatch comes from 20 seeded runs of the amplifier's nulls at the same corner, each taken against the corner's nominal run as an offset at 27 C, its drift, the trim step's gain error and the held null's own offset. A multivariate normal fitted to those 20 sets gives 200 parts (draw seed 7). Each part goes through the model's static calibration at 27 C and a sweep from -40 to 125 C in 5 C steps.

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
| offset | -0.3885 | 2.0249 | mV |
| offset_t1 | 0.0159 | 1.0243 | uV/C |
| trim_gain | 0.3860 | 4.7972 | % |
| offset_held | -0.0118 | 0.0900 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0504 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.4824 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.14 V | 1.2210 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.26 V | 1.2390 V | 0 |
| Box tempco | at most 75 ppm/C | 48.57 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 48.57 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 23 to 38, sigma 2.68.

Residual offset after calibration:

```
       0.000 to    0.100 mV      58 ########################################
       0.100 to    0.200 mV      54 #####################################
       0.200 to    0.300 mV      47 ################################
       0.300 to    0.400 mV      34 #######################
       0.400 to    0.500 mV       7 #####
       0.500 to    0.600 mV       0 
       0.600 to    0.700 mV       0 
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C    0 
       7.500 to   15.000 ppm/C   12 ######
      15.000 to   22.500 ppm/C   62 #################################
      22.500 to   30.000 ppm/C   76 ########################################
      30.000 to   37.500 ppm/C   38 ####################
      37.500 to   45.000 ppm/C   10 #####
      45.000 to   52.500 ppm/C    2 #
      52.500 to   60.000 ppm/C    0 
      60.000 to   67.500 ppm/C    0 
      67.500 to   75.000 ppm/C    0 
```

## slow_cold

Mismatch terms from 20 seeded amplifier runs, each against the corner's nominal run (mean, sigma):

| Term | Mean | Sigma | Unit |
|---|---|---|---|
| offset | -0.3957 | 2.0733 | mV |
| offset_t1 | 0.0179 | 1.2697 | uV/C |
| trim_gain | 0.4166 | 4.9558 | % |
| offset_held | -0.0114 | 0.0912 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0520 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.6140 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.14 V | 1.2216 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.26 V | 1.2396 V | 0 |
| Box tempco | at most 75 ppm/C | 58.45 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 58.45 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 21 to 38, sigma 3.38.

Residual offset after calibration:

```
       0.000 to    0.100 mV      50 ##################################
       0.100 to    0.200 mV      59 ########################################
       0.200 to    0.300 mV      51 ###################################
       0.300 to    0.400 mV      33 ######################
       0.400 to    0.500 mV       6 ####
       0.500 to    0.600 mV       0 
       0.600 to    0.700 mV       1 #
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C    0 
       7.500 to   15.000 ppm/C   17 ###########
      15.000 to   22.500 ppm/C   60 ########################################
      22.500 to   30.000 ppm/C   46 ###############################
      30.000 to   37.500 ppm/C   47 ###############################
      37.500 to   45.000 ppm/C   21 ##############
      45.000 to   52.500 ppm/C    8 #####
      52.500 to   60.000 ppm/C    1 #
      60.000 to   67.500 ppm/C    0 
      67.500 to   75.000 ppm/C    0 
```

## fast_hot

Mismatch terms from 20 seeded amplifier runs, each against the corner's nominal run (mean, sigma):

| Term | Mean | Sigma | Unit |
|---|---|---|---|
| offset | -0.3804 | 1.9680 | mV |
| offset_t1 | 0.0053 | 0.7534 | uV/C |
| trim_gain | 0.3455 | 4.6060 | % |
| offset_held | -0.0122 | 0.0885 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0434 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.5094 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.14 V | 1.2223 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.26 V | 1.2394 V | 0 |
| Box tempco | at most 75 ppm/C | 47.29 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 47.29 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 23 to 37, sigma 2.76.

Residual offset after calibration:

```
       0.000 to    0.100 mV      62 ########################################
       0.100 to    0.200 mV      52 ##################################
       0.200 to    0.300 mV      50 ################################
       0.300 to    0.400 mV      28 ##################
       0.400 to    0.500 mV       7 #####
       0.500 to    0.600 mV       1 #
       0.600 to    0.700 mV       0 
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C    0 
       7.500 to   15.000 ppm/C    2 #
      15.000 to   22.500 ppm/C   29 ###############
      22.500 to   30.000 ppm/C   77 ########################################
      30.000 to   37.500 ppm/C   71 #####################################
      37.500 to   45.000 ppm/C   19 ##########
      45.000 to   52.500 ppm/C    2 #
      52.500 to   60.000 ppm/C    0 
      60.000 to   67.500 ppm/C    0 
      67.500 to   75.000 ppm/C    0 
```
