// Library merge
