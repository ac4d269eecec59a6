# Case

## Results

<!-- results: begin -->
An old table.
<!-- results: end -->

## Set-up
