# receiver

## 1 Design

Text before the results.

## 2 Results

<!-- results: written by make datasheet -->
The table below is typed by hand.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| Bandwidth | at least 175 MHz | 200 MHz | tt | tia_ac |
<!-- end of results -->

Text after the results.
