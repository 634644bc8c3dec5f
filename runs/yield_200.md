# Calibration yield of 200 parts on the model

Made by `make yield-200 CONFIG=signoff/junctionref.toml` on revision 0ba8a6b. Each corner's parameters come from the model bench at that corner (the core from its extracted netlist, the other blocks from their schematics). The amplifier's mismatch comes from 20 seeded runs of the amplifier's nulls at the same corner, each taken against the corner's nominal run as an offset at 27 C, its drift, the trim step's gain error and the held null's own offset. A multivariate normal fitted to those 20 sets gives 200 parts (draw seed 7). Each part goes through the model's static calibration at 27 C and a sweep from -40 to 125 C in 5 C steps.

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
| offset | -0.3880 | 2.0485 | mV |
| offset_t1 | 0.0150 | 0.6447 | uV/C |
| trim_gain | 0.4235 | 4.7625 | % |
| offset_held | -0.0119 | 0.0898 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0704 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.4710 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.14 V | 1.2248 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.26 V | 1.2394 V | 0 |
| Box tempco | at most 75 ppm/C | 33.75 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 33.75 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 24 to 39, sigma 2.83.

Residual offset after calibration:

```
       0.000 to    0.100 mV      60 ######################################
       0.100 to    0.200 mV      64 ########################################
       0.200 to    0.300 mV      45 ############################
       0.300 to    0.400 mV      25 ################
       0.400 to    0.500 mV       6 ####
       0.500 to    0.600 mV       0 
       0.600 to    0.700 mV       0 
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C    0 
       7.500 to   15.000 ppm/C    0 
      15.000 to   22.500 ppm/C   18 ####
      22.500 to   30.000 ppm/C  168 ########################################
      30.000 to   37.500 ppm/C   14 ###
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
| offset | -0.3952 | 2.1043 | mV |
| offset_t1 | 0.0194 | 0.8195 | uV/C |
| trim_gain | 0.4517 | 4.9056 | % |
| offset_held | -0.0116 | 0.0909 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0723 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.4390 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.14 V | 1.2241 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.26 V | 1.2400 V | 0 |
| Box tempco | at most 75 ppm/C | 39.59 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 39.59 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 21 to 39, sigma 3.61.

Residual offset after calibration:

```
       0.000 to    0.100 mV      69 ########################################
       0.100 to    0.200 mV      60 ###################################
       0.200 to    0.300 mV      46 ###########################
       0.300 to    0.400 mV      21 ############
       0.400 to    0.500 mV       4 ##
       0.500 to    0.600 mV       0 
       0.600 to    0.700 mV       0 
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C    0 
       7.500 to   15.000 ppm/C    0 
      15.000 to   22.500 ppm/C   57 ###################
      22.500 to   30.000 ppm/C  119 ########################################
      30.000 to   37.500 ppm/C   21 #######
      37.500 to   45.000 ppm/C    3 #
      45.000 to   52.500 ppm/C    0 
      52.500 to   60.000 ppm/C    0 
      60.000 to   67.500 ppm/C    0 
      67.500 to   75.000 ppm/C    0 
```

## fast_hot

Mismatch terms from 20 seeded amplifier runs, each against the corner's nominal run (mean, sigma):

| Term | Mean | Sigma | Unit |
|---|---|---|---|
| offset | -0.3799 | 1.9852 | mV |
| offset_t1 | 0.0032 | 0.4495 | uV/C |
| trim_gain | 0.3856 | 4.5862 | % |
| offset_held | -0.0122 | 0.0883 | mV |

The offset of the seeded runs leaves a straight line over -40, 27 and 125 C by at most 0.0616 mV, which the model does not carry.

| Figure | Limit | Worst | Parts missing it |
|---|---|---|---|
| Residual offset after calibration at 27 C | at most 1 mV | 0.5018 mV | 0 |
| Lowest VREF, -40 to 125 C | at least 1.14 V | 1.2238 V | 0 |
| Highest VREF, -40 to 125 C | at most 1.26 V | 1.2404 V | 0 |
| Box tempco | at most 75 ppm/C | 44.33 ppm/C | 0 |
| Box tempco, stretch | at most 60 ppm/C | 44.33 ppm/C | 0 |

Yield against every limit above but the stretch: 200 of 200 (100.0%). Settled codes 22 to 38, sigma 2.97.

Residual offset after calibration:

```
       0.000 to    0.100 mV      61 ########################################
       0.100 to    0.200 mV      56 #####################################
       0.200 to    0.300 mV      61 ########################################
       0.300 to    0.400 mV      17 ###########
       0.400 to    0.500 mV       4 ###
       0.500 to    0.600 mV       1 #
       0.600 to    0.700 mV       0 
       0.700 to    0.800 mV       0 
       0.800 to    0.900 mV       0 
       0.900 to    1.000 mV       0 
```

Box tempco:

```
       0.000 to    7.500 ppm/C    0 
       7.500 to   15.000 ppm/C    0 
      15.000 to   22.500 ppm/C    1 
      22.500 to   30.000 ppm/C  142 ########################################
      30.000 to   37.500 ppm/C   50 ##############
      37.500 to   45.000 ppm/C    7 ##
      45.000 to   52.500 ppm/C    0 
      52.500 to   60.000 ppm/C    0 
      60.000 to   67.500 ppm/C    0 
      67.500 to   75.000 ppm/C    0 
```
