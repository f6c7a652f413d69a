# Driver slices: delay padding that did not track

Padding the delay of LSB 0 to 2 with an overloaded minimum NAND matched the MSB slice at tt but gave 27 to 40 ps of skew at the slow corners. A delay carried by one slow edge of a minimum device follows the corners differently from the tapered chain of the MSB slice.

Fix: the light LSB slices keep the NAND of the MSB slice and add light inverter stages of near-minimum size (0.5 to 1 um), six levels in all for LSB 0 and LSB 1. The same drift came back when a later resizing tried minimum-width stages again, and was fixed the same way. The skew at the slow corners is 11 to 12 ps, and the 5 ps target holds at tt.
