# Via pads below the minimum metal area

A lone via in a stack had pads of 0.29 x 0.29 um on Metal2 to Metal4, which is 0.084 um2 against the kit's minimum of 0.144 um2 (M2.d, M3.d, M4.d). The layout script now grows any pad above Metal1 that would be under 0.16 um2 to 0.4 x 0.4 um.
