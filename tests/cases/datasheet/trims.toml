# datasheet case: committed trims
[tt]
trim = 5

[ss]
trim = 6

[ff]
trim = 4
