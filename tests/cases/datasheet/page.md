# Results

Text before the table.

<!-- results table written by scripts/datasheet_table.py -->
stale table
<!-- end of the results table written by scripts/datasheet_table.py -->

Text after the table.
