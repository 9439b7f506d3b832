"""slewlab_block: the library in a placed and routed block (ORFS), signed off."""
