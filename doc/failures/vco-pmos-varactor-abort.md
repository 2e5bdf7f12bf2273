# Top varactor slice aborted the transient at the fast corner

At the fast corner with vctrl fed through 10 kohm, runs at vctrl = 0.4 V stopped 2 ps after start with "Timestep too small" and a NaN in the thermal node of the tail HBT (`benches/vco.sp`, fast). The cause was the `sg13_hv_pmos` top slice on its non-quasi-static model (rfmode=1), held in strong inversion with 2.2 V across its oxide at -40 C. With the slice removed, or with a stiff source on vctrl, the same point ran. A longer channel (0.5 um, then 0.6 um) only moved the failure to other bands and finger counts. The pmos pair now uses the quasi-static model (rfmode=0), and every band and control point runs at tt, slow and fast.
