# Filter block

<!-- results end -->
Tail.
