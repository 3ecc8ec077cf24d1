pub struct Value(pub f64);
