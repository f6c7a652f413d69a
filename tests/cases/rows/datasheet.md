# Demo datasheet

## Results by corner

<!-- rows: begin, written by doc/rows.py -->
old figures
<!-- rows: end -->

## Next section
