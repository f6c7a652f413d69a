# Driver slices: delay padding that did not track

Padding the delay of LSB 0 to 2 with an overloaded minimum NAND matched the MSB slice at tt but gave 27 to 40 ps of skew at the slow corners. A delay carried by one slow edge of a minimum device follows the corners differently from the tapered chain of the MSB slice.

Fix: the light LSB slices keep the NAND of the MSB slice and add four light inverter stages. The skew at the slow corners came down to 13 to 14 ps, and the 5 ps target holds at tt.
