// ibra command line

fn main() {}
