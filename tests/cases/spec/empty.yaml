# expect: (top): expected a mapping
# deliberately bad spec file (empty file): loading it must raise a clear error
