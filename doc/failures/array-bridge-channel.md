# Capacitor array: bridge bottom plates in the channels

The first layout routed every bottom plate the same way, the bridge's too: via2 at the plate, a met2 stub and a met1 track in the channel beside the column, down to the bus. The bridge's bottom plate is TOP, so TOP then ran as a met1 track beside the bottom-plate tracks of the segments that share its column, at 0.16 um spacing, for the whole height of the array. The extraction (`signoff extract signoff/cap_array.toml`) gave 20.4 and 21.0 fF from TOP_P to segments 14 and 15 against 5.9 to 6.4 fF for the other segments, about 10 LSB of carry error.

Fix: the bridge units sit on their own rows at the top and bottom of the sub-array block, next to the MSB rows of their column, and a via3 in the corner of each bridge's met3 plate joins the TOP track beside it. No TOP wire runs in a channel. The other units keep the via2, stub and channel track.
