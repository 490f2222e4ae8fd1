A figure of a design document must be a placeholder; each line below says whether the check of
the sources must catch it.

The SITE is 0.46 um wide. (must be caught)
The SITE is {{ t.SITE }} um wide. (must pass)
A tap group every 56 sites. (must be caught)
A tap group every {{ t.TAP_PITCH_SITES }} sites. (must pass)
The sub-rail cell has 30T. (must be caught)
The sub-rail cell has {{ count("sti_subrail") }} devices. (must pass)
Its least noise margin is 17.22 % of VDD at tt. (must be caught)
Its least noise margin is {{ nm("sti_subrail", "tt") }} % of VDD at tt. (must pass)
The input ramps take 60 ps. (must be caught)
A gate end cap is 5.44 - 0.235 + 0.13 from the edge. (must be caught)
A gate end cap is poly.8 + poly.2 / 2 from the edge. (must pass)
Rule names and layers are not figures: nwell.2a, licon.14, met1, li1, sky130A, inv_x1, LU.2. (must pass)
Logic values are not figures: T, 0 and +1; 1 -> T; 2^k; a 5-stage ring. (must pass)
