* no nodesets
