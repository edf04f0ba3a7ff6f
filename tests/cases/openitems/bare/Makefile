# open-items test project without its checks and documents
all:
