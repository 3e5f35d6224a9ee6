# Trim search over mismatch

The trim search of the cal_mismatch bench, run on 30 mismatch samples at tt with the extracted core and the other blocks as schematics, by `make calmismatch` (galpilot.calmismatch) on commit a33178a, on 2026-12-26: `signoff sim mismatch/cal_mismatch.toml cal_mismatch --corner tt --samples 30 -j 8`. It is the bench's search, a successive approximation of eight short transients of the whole circuit with each trial from the operating point. galcal, whose trials follow back to back, ends several trim steps higher at every corner. f0 is the centre of the -3 dB band at code 4 from the AC of the whole circuit, before the search (trim 0) and at the trim found. The row asks every sample within 5 % of 1.000 MHz, and the aim is 3 %.

| f0 at code 4 | mean, MHz | sigma, % of mean | least, MHz | largest, MHz |
|---|---|---|---|---|
| before the search | 0.9310 | 9.94 | 0.7591 | 1.2459 |
| after the search | 0.9951 | 1.94 | 0.9480 | 1.0288 |

Largest error after the search: 5.20 % (sample 23); 26 of 30 samples within the aim of 3 %.

| sample | trim code | f0 before, MHz | f0 after, MHz | error, % |
|---|---|---|---|---|
| 1 | -14 | 1.0264 | 0.9796 | 2.04 |
| 2 | -8 | 1.0342 | 1.0215 | 2.15 |
| 3 | 26 | 0.8774 | 0.9896 | 1.04 |
| 4 | -51 | 1.2459 | 1.0111 | 1.11 |
| 5 | 59 | 0.7591 | 0.9988 | 0.12 |
| 6 | 26 | 0.9014 | 1.0082 | 0.82 |
| 7 | 2 | 0.9999 | 1.0082 | 0.82 |
| 8 | 24 | 0.8996 | 1.0007 | 0.07 |
| 9 | 15 | 0.9319 | 0.9933 | 0.67 |
| 10 | 20 | 0.9183 | 0.9994 | 0.06 |
| 11 | 0 | 0.9547 | 0.9547 | 4.53 |
| 12 | 22 | 0.8748 | 0.9624 | 3.76 |
| 13 | 50 | 0.8035 | 1.0125 | 1.25 |
| 14 | 12 | 0.9487 | 0.9963 | 0.37 |
| 15 | 8 | 0.9634 | 0.9951 | 0.49 |
| 16 | 36 | 0.8600 | 1.0140 | 1.40 |
| 17 | 41 | 0.8411 | 1.0124 | 1.24 |
| 18 | 14 | 0.9174 | 0.9731 | 2.69 |
| 19 | 36 | 0.8413 | 0.9920 | 0.80 |
| 20 | 15 | 0.9497 | 1.0093 | 0.93 |
| 21 | 25 | 0.9273 | 1.0288 | 2.88 |
| 22 | 27 | 0.8525 | 0.9623 | 3.77 |
| 23 | 19 | 0.8723 | 0.9480 | 5.20 |
| 24 | 12 | 0.9407 | 0.9909 | 0.91 |
| 25 | 1 | 0.9922 | 0.9962 | 0.38 |
| 26 | 3 | 0.9977 | 1.0097 | 0.97 |
| 27 | 4 | 0.9856 | 1.0004 | 0.04 |
| 28 | 37 | 0.8347 | 0.9953 | 0.47 |
| 29 | 21 | 0.9172 | 1.0016 | 0.16 |
| 30 | -12 | 1.0604 | 0.9883 | 1.17 |

Not met:

- sample 23: 5.20 % over 5 %
