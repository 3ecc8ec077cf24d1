pub const TABLE: &str = include_str!("missing.txt");
