# test cases

- `rc.sp` (ngspice 45, `cd tests/cases && ngspice -b rc.sp`) made `rc_ac.txt`, `rc_tran.txt` and `rc_ac_append.txt`.
- The other `.txt` files were cut by hand from `rc_tran.txt` to fail reading: `garbled.txt` (letter O in a number), `truncated.txt` (last line cut inside a field), `truncated_mid.txt` (last line cut inside its last number, no newline), `short_row.txt` (a row with 2 of 3 fields), `header_only.txt`, `no_header.txt`, `one_row.txt`, `empty.txt`, `dup_name.txt` (one name in two non-adjacent columns).
