# isr_bias

A datasheet whose figure table has lost its markers.

| Figure | tt | ss |
|---|---|---|
| ibias | 20.87 uA | 23.83 uA |
