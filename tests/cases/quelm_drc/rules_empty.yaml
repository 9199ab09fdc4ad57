# Case: rule file with no values
