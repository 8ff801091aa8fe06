# Band 0 code 0 too slow at the slow corner

Once the devices were sized for matching, band 0 code 0 came to 1.47 ns at ss_1v14_125C against the
1.35 ns target. Most of the fixed load on `mid` was the inverters' drain junctions and the off switches.
Drawing the inverters and the band switches with two fingers (ng=2) shares their drains, and the
switches went down to 0.07 um of width a unit (0.035 for the band bank). The delay came to 1.32 ns.
