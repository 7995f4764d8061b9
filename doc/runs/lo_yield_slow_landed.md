# LO yield at slow, extracted core, landed circuit (the command of make lo-yield, run at revision 3219dcc before that target existed; summarised by python -m micobal.lo_yield)

The run shared the machine with the reworked circuit's runs. Some samples ran past the bench's 15-minute limit under that load and gave no figures, and the run was ended after 57 samples had started, to leave the machine to the reworked circuit's run. Every sample that finished gave its figures.

Not run: 64 samples were cut off or never started before the run was ended (16, 17, 19, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63, 64, 65, 66, 67, 68, 69, 70, 71, 72, 73, 74, 75, 76, 77, 78, 79, 80, 81, 82, 83, 84, 85, 86, 87, 88, 89, 90, 91, 92, 93, 94, 95, 96, 97, 98, 99, 100). The figures below are those of the others.

Samples: 36. Worst rejection 30.75 dB (sample 6), median 37.90 dB.
Under 30 dB: 0 of 36 (0.0%). Under 33 dB: 7 of 36 (19.4%).

| Rejection, dB | Samples |
|---|---|
| 30 to 32 | 4 |
| 32 to 34 | 4 |
| 34 to 36 | 7 |
| 36 to 38 | 4 |
| 38 to 40 | 9 |
| 40 to 42 | 7 |
| 42 to 44 | 1 |

| Sample | Code | Residual at the search, uA | Residual with the LO running, uA | Rejection, dB |
|---|---|---|---|---|
| 1 | 0110 | -1.19 | -0.95 | 40.00 |
| 2 | 1001 | 3.52 | 3.73 | 37.92 |
| 3 | 0110 | 2.58 | 2.60 | 40.32 |
| 4 | 1000 | 2.62 | 2.38 | 39.95 |
| 5 | 1000 | 1.31 | 1.54 | 40.13 |
| 6 | 1000 | -4.53 | -4.64 | 30.75 |
| 7 | 1000 | 1.73 | 2.10 | 38.47 |
| 8 | 0110 | -0.98 | -1.20 | 35.33 |
| 9 | 0110 | 0.67 | 0.60 | 39.88 |
| 10 | 1001 | -1.02 | -1.28 | 34.59 |
| 11 | 1001 | 1.78 | 1.95 | 40.14 |
| 12 | 0110 | -1.33 | -1.33 | 37.88 |
| 13 | 1000 | -4.28 | -4.36 | 30.93 |
| 14 | 0111 | 2.99 | 3.19 | 39.73 |
| 15 | 1000 | -0.47 | 0.03 | 38.79 |
| 18 | 0111 | -0.56 | -1.12 | 36.42 |
| 20 | 0110 | -2.73 | -2.59 | 34.56 |
| 21 | 0111 | 4.28 | 3.81 | 38.40 |
| 22 | 0111 | -1.09 | -1.17 | 35.61 |
| 23 | 1000 | -3.56 | -3.43 | 32.75 |
| 24 | 0111 | -3.35 | -3.76 | 31.80 |
| 25 | 0110 | 1.24 | 1.31 | 41.20 |
| 26 | 1000 | 0.12 | -0.12 | 38.35 |
| 39 | 0111 | 1.96 | 1.64 | 42.55 |
| 40 | 1000 | -2.32 | -2.65 | 33.52 |
| 41 | 1000 | -3.16 | -3.96 | 32.33 |
| 42 | 1010 | -1.82 | -1.79 | 34.70 |
| 43 | 1001 | -3.63 | -4.02 | 30.91 |
| 44 | 0111 | 2.53 | 2.69 | 40.64 |
| 45 | 1000 | -2.60 | -2.77 | 32.76 |
| 46 | 1010 | 3.38 | 3.31 | 38.17 |
| 47 | 0111 | -0.08 | -0.02 | 37.83 |
| 48 | 1001 | 2.37 | 1.92 | 41.93 |
| 49 | 0111 | -2.55 | -2.78 | 34.18 |
| 50 | 1000 | -1.59 | -1.66 | 34.04 |
| 51 | 0110 | -0.74 | -0.61 | 40.06 |
