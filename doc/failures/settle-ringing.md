# Settling bench: trapezoidal ringing

After the slices were resized, the settling figure of the segment step jumped from 0.3 to 16 uV at ff_cold and 4.6 uV at ss_hot, though nothing in the test path had changed. The difference between TESTOUT and BUFIN alternated between about 100 and 160 uV from one time point to the next. This is the point-to-point ringing of the trapezoidal rule on a slow tail taken with long steps, not a property of the buffer.

Fix: the settle and linearity decks integrate with Gear (`.option method=gear`). The segment step then settles to 0.3 to 0.6 uV at every corner.
