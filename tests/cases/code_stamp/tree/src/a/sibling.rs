pub struct Sibling;
