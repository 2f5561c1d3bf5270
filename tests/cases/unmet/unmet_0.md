# Unmet

What obleff does not meet yet, one row each. None today.

| id | what | bound | measured | why | since |
|---|---|---|---|---|---|
