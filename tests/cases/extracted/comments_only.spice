* comments_only, no subcircuit and no element

* nothing else
