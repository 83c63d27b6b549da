# su share weak at the slow corner

With the ring's 3 µm and 6 µm inverter devices in the line, su read 0.70 at slow and 0.89 at fast against 1.06 and 1.13 for sd. Raising the stage current through the added starver pair needs the inverter devices to pass it, and at 1.14 V they limited the current before the starvers did. The inverter devices are now twice as wide in the line and in ring stages 2 to 5, so the starvers set the current at every corner. This also took most of the corner spread out of the ring at a fixed reference current, and D/T stays within 0.99 to 1.02 at the three corners.
The inverter devices were later shortened to 0.13 µm, which took most of the remaining loss out at slow (see vcdl-su-share-corners.md).
