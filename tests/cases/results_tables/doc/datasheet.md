# Chan datasheet

## Results

<!-- results_tables begin -->
old tables
<!-- results_tables end -->
