# Lock window too narrow at the fast corner

With the window RC sized for 1.2 ns at tt (13 kohm into 110 fF, driven by the pulse NAND itself), the offset sweeps of the detector bench flagged `outside` from 0.85 ns at the fast corner and only from 1.55 ns at the slow corner. The rppd and cap_cmim corners together shorten the RC by 19 percent at the fast corner, and the NAND output sagged under the resistor current by a different amount at each corner, which moved the trip point along the ramp. The RC now has its own full-swing driver and is sized for a 1.00 to 1.05 ns window at the fast corner, which gives 1.30 to 1.35 ns at tt and 1.6 to 1.8 ns at the slow corner.
