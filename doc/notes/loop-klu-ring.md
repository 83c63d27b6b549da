# loop: integrating ring 7 % slow under KLU

The first lock run of the revised blocks at tt never locked: the integrating ring ran at 46.6 to 47.4 MHz for the whole run, although the trim fit had put it at 50.000 MHz and the vcdl bench, with the same cells, measured a 20.0 ns ring period. Short runs of the loop deck with the main ring off and both detectors held in reset still gave 21.1 to 21.45 ns. The same deck without `klu` in `.options` gave 19.7 to 20.0 ns, so the solver alone moved the free-running ring by 7 %. The first-cut blocks had shown no such difference. The loop deck now uses the default sparse solver, as the block benches and the trim fit do, and KLU is used nowhere in the project.
