# Part

Text before.

<!-- results table, written by tools/datasheet_tables.py from runs/signoff_table.md -->
old table
<!-- end of results table -->

Text after.
