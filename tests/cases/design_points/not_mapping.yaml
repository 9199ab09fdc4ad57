# Top level is a list

- library
- cells
