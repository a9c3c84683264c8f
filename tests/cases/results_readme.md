# Filter block

The table sits between the `<!-- results begin -->` and `<!-- results end -->` lines.  

Supply current is below 2.5 µA.	

<!-- results begin -->
| stale | table |
|---|---|
<!-- results end -->

Run the testbenches before you read the table.