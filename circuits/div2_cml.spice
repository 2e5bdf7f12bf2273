* CML divide-by-2

.subckt div2_cml in_p in_n out_p out_n ibias avdd vss

* Self-heating is off on every HBT here and its mean rise is given as dtemp instead, because the
* kit's VBIC thermal node stopped an earlier schematic's transient at the loop's 5.74 ps step.
* A self-heating run gave 3 K in the clock pairs and 1 K elsewhere, with under 0.2 K of ripple.
* The extracted netlist that the benches simulate carries the kit's self-heating, and runs through.

* clock coupling from the tank, 5u x 5u cmim against the bases and the drawn clock line
* No shunt cap divides the clock, because the VCO swings at most 0.33 V a side and the
* slow corner needs most of its least swing (0.11 V) at the bases to divide at 4.1 GHz.
* The drawn block passes 0.6 of the tank swing to the bases.
xcp in_p clock_p cap_cmim w=5u l=5u
xcn in_n clock_n cap_cmim w=5u l=5u

* clock base bias through 15 um rppd, about 8 kohm, far above the coupling cap's reactance
xrbp clock_p clock_bias vss rppd w=0.5u l=15u
xrbn clock_n clock_bias vss rppd w=0.5u l=15u

* clock bias, one Vbe plus a resistor drop
* The clock bases sit near 1.45 V, so the tails keep about 0.6 V across them at the clock
* crossing, and the bias follows Vbe over temperature as the tails do.
xrtop avdd clock_bias vss rppd w=0.5u l=24u
xrdrop clock_bias bias_diode vss rppd w=0.5u l=16u
xqbias bias_diode bias_diode vss vss npn13G2 Nx=1 selft=0 dtemp=1
xcbias clock_bias vss cap_cmim w=20u l=20u

* tail reference, 100 uA, mirrored 8 times into each latch
xqref ibias ibias vss vss npn13G2 Nx=1 selft=0 dtemp=1

* filter the tail bases
* The tail collectors ride at twice the clock frequency and couple through Cbc into the shared
* base, so the base is held by an RC filter to keep the tail current steady.
xrtail ibias tail_bias vss rppd w=0.5u l=4u
xctail tail_bias vss cap_cmim w=20u l=20u

* master latch, tracks while clock_p is high
* The master samples out_n into master_p, which closes the divide-by-2 loop.
xrmp avdd master_p vss rppd w=1u l=1.4u
xrmn avdd master_n vss rppd w=1u l=1.4u
xqmtp master_n out_n master_track vss npn13G2 Nx=1 selft=0 dtemp=1
xqmtn master_p out_p master_track vss npn13G2 Nx=1 selft=0 dtemp=1
xqmhp master_n master_p master_hold vss npn13G2 Nx=1 selft=0 dtemp=1
xqmhn master_p master_n master_hold vss npn13G2 Nx=1 selft=0 dtemp=1
xqmct master_track clock_p master_tail vss npn13G2 Nx=1 selft=0 dtemp=3
xqmch master_hold clock_n master_tail vss npn13G2 Nx=1 selft=0 dtemp=3
xqmtail master_tail tail_bias vss vss npn13G2 Nx=8 selft=0 dtemp=1

* slave latch, tracks while clock_n is high
xrsp avdd out_p vss rppd w=1u l=1.4u
xrsn avdd out_n vss rppd w=1u l=1.4u
xqstp out_n master_p slave_track vss npn13G2 Nx=1 selft=0 dtemp=1
xqstn out_p master_n slave_track vss npn13G2 Nx=1 selft=0 dtemp=1
xqshp out_n out_p slave_hold vss npn13G2 Nx=1 selft=0 dtemp=1
xqshn out_p out_n slave_hold vss npn13G2 Nx=1 selft=0 dtemp=1
xqsct slave_track clock_n slave_tail vss npn13G2 Nx=1 selft=0 dtemp=3
xqsch slave_hold clock_p slave_tail vss npn13G2 Nx=1 selft=0 dtemp=3
xqstail slave_tail tail_bias vss vss npn13G2 Nx=8 selft=0 dtemp=1

.ends
