# Chan

## Results

<!-- results_tables begin -->
<!-- results_tables end -->

## Use

Text after the tables.
