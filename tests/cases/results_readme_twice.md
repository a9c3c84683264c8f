# Filter block

<!-- results begin -->
<!-- results end -->
<!-- results begin -->
<!-- results end -->
