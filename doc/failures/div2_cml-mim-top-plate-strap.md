# MIM top plates left open by a narrow strap

The first layout joined each cmim top plate to its TopVia1 landing with a 2 um TopMetal1 strap that started at the MIM edge. KLayout flagged TM1.b and MIM.e at the strap's corners, and Magic left the three plates open, because it joins TopMetal1 to a plate only over the plate's Vmim array and removes TopMetal1 in the rim between that array and the MIM edge. Each strap now spans the whole side of its plate and reaches 1.5 um or more over it, which clears both rules and lets Magic join the plate.
