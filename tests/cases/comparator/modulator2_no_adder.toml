[loop]
wanted_dbfs = -15.5
