# made-up datasheet for the test

Hand-written opening.

<!-- begin source -->
<!-- end source -->
<!-- begin corners -->
<!-- end corners -->
<!-- begin pins -->
<!-- end pins -->
<!-- begin registers -->
<!-- end registers -->
<!-- begin rows -->
old rows
<!-- end rows -->
<!-- begin loop -->
<!-- end loop -->
<!-- begin wires2x -->
<!-- end wires2x -->
<!-- begin drift -->
<!-- end drift -->
<!-- begin power -->
Hand-written power table from an older run.
<!-- end power -->
<!-- begin cpu -->
<!-- end cpu -->
<!-- begin plots -->
<!-- end plots -->

Hand-written closing.
