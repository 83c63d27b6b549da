# main_ring: uneven band steps at slow and cold

At ss, 1.14 V and -40 C with wcs passives the band steps alternate. A step that switches in an odd unit (band 0 to 1, 2 to 3 and so on) is 6.9 to 10.6 %, and a step that switches in an even unit is 4.9 to 6.6 % (osc deck by hand, schematic, mid-range control and centering). The largest, band 6 to 7, misses the 8 % of DR-8. At tt every step is 7.0 to 7.5 %, and the other three crossings stay at or under 8.0 %.

The decoder is not the cause. Its lines t2 to t14 sit at the rails at that crossing for bands 5 to 7, as at tt and slow (operating point by hand). An odd unit is switched in through the band0 path of three devices in series and, one band later, through its single t(k+1) device, so its on-resistance and the junctions hanging on its plates differ between the two codes. With ss devices at -40 C that difference seems to matter at 450 MHz, but we have not traced which way it acts.

Nothing else is lost at this crossing. The least overlap is 76 %, the tuning range is 0.149 to 0.846 GHz, and half of the 10.6 % step fits easily inside the +22 % of centering span there. We did not touch the band bank. To fix it we would first compare the effective unit capacitance of each odd unit on its two paths at this crossing, then size the band0 path so that the two agree at ss and -40 C without undoing the grading at tt.
