# Filter block

<!-- results end -->
<!-- results begin -->
Tail.
