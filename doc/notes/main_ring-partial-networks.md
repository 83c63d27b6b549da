# Uneven band steps from series-parallel switch networks

We first replaced the decoder by a series-parallel network of band bits in each unit (49 devices, no decoder). At tt band 4 ran faster than band 3 and band 8 faster than band 7, and after grading at tt the steps were 5 to 12 % at fast and up to 9.2 % at slow. An on device inside an off unit hangs its channel and junctions on a bottom plate, and this load changes with the code and with the corner. The even lines t2 to t14 now come from a 24-device pass-gate decoder, and an odd unit only adds band0 between two t(k-1) devices, so a partly on path is possible at one code per unit. After grading the steps are 7.0 to 7.4 % at tt, 7.1 to 7.9 % at slow and 6.4 to 7.2 % at fast.
