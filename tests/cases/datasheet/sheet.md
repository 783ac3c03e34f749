# test sheet

<!-- generated: corners (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: corners -->

<!-- generated: spec (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: spec -->

<!-- generated: power (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: power -->

<!-- generated: model (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: model -->

<!-- generated: bursts (doc/datasheet.py), edit the script, not this part -->
<!-- end generated: bursts -->
