# Filter block

<!-- results begin -->
Tail.
