# ctrl: gain code depended on where the walk started

A second calibration with the ring offset the other way gave code 4 at N = 7 where the first had given 5. The two codes sat exactly either side of the target (mean counts 19 and 17 against 18), and the walk kept whichever code it measured last, so the result hung on the stored code it started from. A tie now keeps the lower code whatever the direction of the walk.
