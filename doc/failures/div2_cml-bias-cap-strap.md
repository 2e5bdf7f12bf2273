# Clock bias cap's bottom plate off vss

LVS first found the 20 x 20 um clock bias cap's bottom plate on a net of its own, because its Metal5 strap to the vss rail stopped 0.35 um short of the Via4 pad of the rail's via stack. The strap now runs over the whole pad.
