# top datasheet

<!-- results: begin -->
<!-- results: end -->

<!-- views: begin -->
<!-- views: end -->
