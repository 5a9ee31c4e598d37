# a dict with a key and no value
zcd_stage1
