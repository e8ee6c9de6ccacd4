# test cases

- `rc.sp` (ngspice 45, `cd tests/cases && ngspice -b rc.sp`) made `rc_ac.txt`, `rc_tran.txt` and `rc_ac_append.txt`.
- The other `.txt` files fail reading. All but `dup_name.txt` and `empty.txt` are lines of `rc_tran.txt` (a header and 63 rows) with at most one change:
  - `garbled.txt`: lines 1 to 6, with the digit 0 after `5.0793` in the v(out) field of line 5 replaced by the capital letter O (`5.0793O942e-08`).
  - `truncated.txt`: lines 1 to 8, then line 9 cut after ` 6.29421810e-07  8.00726`, inside its v(out) field, with no newline.
  - `truncated_mid.txt`: lines 1 to 8, then line 9 cut after `3.95476`, inside its last number (v(in)), with no newline.
  - `short_row.txt`: lines 1 to 10, with line 9 replaced by its first two numbers alone, `6.29421810e-07 8.00726942e-07 ` (no leading space, one space between, no v(in) field).
  - `header_only.txt`: line 1 alone.
  - `no_header.txt`: lines 2 to 6, the first five rows without the header.
  - `one_row.txt`: lines 1 and 2.
  - `empty.txt`: no bytes.
  - `dup_name.txt`: not from `rc_tran.txt`; a header `time v(out) v(in) v(out)`, one name in two non-adjacent columns, over two rows of small integers (`0 1 2 3`, `1 1 2 3`).
